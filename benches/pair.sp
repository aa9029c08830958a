* ----------------------------------------------------------------------------
* pair.sp   negative conductance of the core pair at 60 GHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The tail carries band 7's current at the first code, 101000, which the DAC
* gives at this corner, and each base sees k_f of the opposite collector's
* swing, as the coils' taps give it.

.param i_tail = 5m             $ replaced by the DAC's current
.param k_f    = 0.28           $ 0.5 L1 / (0.5 L1 + L2)

* ----------------------------------------------------------------------------
* Supply and differential drive
* ----------------------------------------------------------------------------
* Collectors and bases sit at vcc in DC, as they do on the coils.

vcc      vcc      0        {vdd}
vc1      c1       vcc      dc 0  ac 0.5
vc2      c2       vcc      dc 0  ac 0.5  180
eb1      b1       vcc      c2  vcc  {k_f}
eb2      b2       vcc      c1  vcc  {k_f}
itail    tail     0        {i_tail}

* ----------------------------------------------------------------------------
* DAC at the first code
* ----------------------------------------------------------------------------
* A DAC of its own, its output held one VBE under vcc, gives the current. The
* range switch's gate is low for the upper range.

vddl     vddl     0        {vddl}
iref     vcc      iref     100u
vdac     dac_out  0        {vdd - 0.9}
vband    band_on  0        {vddl}
vcode    code_on  0        {vddl}
xdac     dac_out  iref  nbias  0  0  0  code_on  0  0
+        band_on  band_on  band_on  vcc  vddl  0                 tail_dac

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

xpair    c1  c2  b1  b2  tail  0                              core_pair

.control
set num_threads=1
option noinit

* Tail current from the DAC
op
let dac_current = -i(vdac)
if dac_current <= 0
  echo "pair: the DAC gives no current"
  echo "gneg_ms = -1"
  quit 1
end
let dac_milliamps = dac_current * 1000
echo "i_tail_ma = $&dac_milliamps"
alterparam i_tail = $&dac_current
reset

ac lin 1 60e9 60e9

* ----------------------------------------------------------------------------
* Differential admittance
* ----------------------------------------------------------------------------
* The sources' currents flow from their positive node through the source,
* so the current into c1 from the drive is -i(vc1).

let current = (i(vc2) - i(vc1)) / 2
let voltage = v(c1) - v(c2)
let admittance = current / voltage
let g_neg  = -real(admittance) * 1000
let c_diff = imag(admittance) / (2 * pi * 60e9) * 1e15
echo "gneg_ms = $&g_neg"
echo "cdiff_ff = $&c_diff"
.endc
.end
