* ----------------------------------------------------------------------------
* pair.sp   negative conductance of the core pair at 60 GHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The tail carries band 7's current at code 16, and each base sees k_f of the
* opposite collector's swing, as the coils' taps give it.

.param i_tail = 4.41m          $ band 7 at code 16, from the dac bench at tt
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
* Pair
* ----------------------------------------------------------------------------

xpair    c1  c2  b1  b2  tail  0                              core_pair

.control
set num_threads=1
option noinit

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
