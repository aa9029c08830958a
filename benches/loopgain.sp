* ----------------------------------------------------------------------------
* loopgain.sp   small-signal loop gain at the first code
* ----------------------------------------------------------------------------

.include ../spice/lisvo_analog.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vcc      vcc_s    0        {vdd}
rcc      vcc_s    vcc      0.2
vddl     vddl_s   0        {vddl}
rddl     vddl_s   vddl     0.5
iref     vcc      iref     100u
rref     vcc      iref     200k
vtune    vtune_s  0        0.7
rtune    vtune_s  vtune    1k
vthn     thn_s    0        {vdd - 0.427}
rthn     thn_s    thn      1k
vthp     thp_s    0        {vdd - 0.1}
rthp     thp_s    thp      1k

* ----------------------------------------------------------------------------
* Band and the first code, 101000
* ----------------------------------------------------------------------------

vband0   band0    0        {vddl * (band_sel % 2)}
vband1   band1    0        {vddl * (floor(band_sel / 2) % 2)}
vband2   band2    0        {vddl * (floor(band_sel / 4) % 2)}
vcode_on code_on  0        {vddl}

* ----------------------------------------------------------------------------
* Blocks of lisvo_analog with probes on the pair's collectors
* ----------------------------------------------------------------------------
* The blocks and wire loads are those of lisvo_analog. The probes read the
* pair's own current, so that the tank's admittance is the drive's less the
* pair's.

xcoils   c1  c2  b1  b2  vcc                                   coils
vprobe1  c1       c1p      0
vprobe2  c2       c2p      0
xcore    c1p  c2p  b1  b2  tail  0                             core_pair
xbank    c1  c2  gate0  gate1  gate2  bias0  bias1  bias2  0    band_bank
xvar     c1  c2  vtune  vddl  0                                varactor
xdac     tail  iref  nbias  codeg0  codeg1  codeg2  codeg3  codeg4  codeg5
+        bandg0  bandg1  bandg2  vcc  vddl  0                  tail_dac
xdrv     band0  band1  band2  0  0  0  code_on  0  code_on
+        gate0  gate1  gate2  bias0  bias1  bias2  bandg0  bandg1  bandg2
+        codeg0  codeg1  codeg2  codeg3  codeg4  codeg5  vcc  vddl  0
+                                                              core_drivers
xdet     c1  c2  thn  thp  detector  replica  nbias  vcc  0    peak_detector
xcmp     detector  replica  nbias  vcc  vddl  0  cmp           comparator
xbuf     b1  b2  outp  outn  vcc  0                            buffer
xloadp   outp     0        cap_cmim     w=4.4u  l=4.4u
xloadn   outn     0        cap_cmim     w=4.4u  l=4.4u
xwc1     c1       0        cparasitic   c=5f
xwc2     c2       0        cparasitic   c=5f
xwb1     b1       0        cparasitic   c=2f
xwb2     b2       0        cparasitic   c=2f
xwtail   tail     0        cparasitic   c=4f

* ----------------------------------------------------------------------------
* Differential drive
* ----------------------------------------------------------------------------
* The tank nodes sit at vcc in DC, as the coils hold them.

vc1      c1       vcc      dc 0  ac 0.5
vc2      c2       vcc      dc 0  ac 0.5  180

.param band_sel = 0
.csparam band_now = {band}

.control
set num_threads=1
option noinit

let band = band_now
set band_name = $&band
alterparam band_sel = $&band
reset

* Tail current
op
let tail_ma = -1
let tail_ma = (i(vprobe1) + i(vprobe2)) * 1000
echo "i_tail_b{$band_name}_ma = $&tail_ma"

* ----------------------------------------------------------------------------
* Admittances over the bands' range
* ----------------------------------------------------------------------------
* Sources' currents flow from their positive node through the source, so the
* drive's current into c1 is -i(vc1) and the pair's is i(vprobe1).

ac lin 401 45e9 75e9
let voltage  = v(c1) - v(c2)
let total    = ((i(vc2) - i(vc1)) / 2) / voltage
let pair     = ((i(vprobe1) - i(vprobe2)) / 2) / voltage
let tank     = total - pair
let reactive = imag(total)
let pair_g   = real(pair)
let tank_g   = real(tank)

* Resonance where the whole admittance turns from inductive to capacitive
let f_zero = -1
meas ac f_zero when reactive=0 cross=1
if f_zero < 0
  echo "loopgain: no resonance between 45 and 75 GHz"
  echo "gain_b{$band_name} = -1"
  quit 1
end

let gain_value = -1
let g_pair = -1
let g_tank = -1
meas ac g_pair find pair_g at=$&f_zero
meas ac g_tank find tank_g at=$&f_zero
if g_tank > 0
  let gain_value = -g_pair / g_tank
end
let f_ghz = f_zero / 1e9
let pair_ms = -g_pair * 1000
let tank_ms = g_tank * 1000
echo "f0_b{$band_name}_ghz = $&f_ghz"
echo "gneg_b{$band_name}_ms = $&pair_ms"
echo "gtank_b{$band_name}_ms = $&tank_ms"
echo "gain_b{$band_name} = $&gain_value"
.endc
.end
