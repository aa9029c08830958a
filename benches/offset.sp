offset
* ----------------------------------------------------------------------------
* offset.sp   detector and comparator trip point sweep
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The tank amplitude rises from amp_low to amp_high and falls back. The
* comparator answers a ramp about half a nanosecond late in either direction,
* so the trip is the mean of the rising and falling crossings.

.param thn_drop  = 0.427       $ thn = vdd - 0.427
.param thp_drop  = 0.1         $ thp = vdd - 0.1
.param amp_low   = 0.384       $ tank amplitude before and after the sweep
.param amp_high  = 0.430       $ tank amplitude at the top of the sweep
.param t_settle  = 3n          $ bias settling before the sweep
.param t_sweep   = 10n         $ rise and fall of the sweep
.param t_stop    = 13.2n
.param f_tank    = 60e9        $ replaced by the tank's resonance
.param tank_gain = 1           $ replaced by the tank's gain at resonance
.param load_gain = 0.935       $ followers' large-signal load near 0.4 V
.param t_start   = 3n          $ replaced by a whole number of periods

.param drive_low  = {amp_low/tank_gain/load_gain}
.param drive_half = {(amp_high-amp_low)/2/tank_gain/load_gain}

.csparam t_stop = {t_stop}
.csparam t_settle = {t_settle}
.csparam vddl_half = {vddl/2}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Supplies ramp from 0.3 V so that no npn13G2 starts cold at zero current.

vsupply   supply   0  pwl(0 0.3 1n {vdd})
xrsupply  supply   vcc   0  rsil  w=10u  l=2u
vlogic    logic    0  pwl(0 0.3 1n {vddl})
xrlogic   logic    vddl  0  rsil  w=10u  l=2u

iref      vcc  nbias  100u
xmref     nbias  nbias  0  0  sg13_lv_nmos  w=2u  l=0.5u  ng=1

vthn      thn_source  vcc  {-thn_drop}
xrthn     thn_source  thn  0  rppd  w=0.5u  l=2u
vthp      thp_source  vcc  {-thp_drop}
xrthp     thp_source  thp  0  rppd  w=0.5u  l=2u

* ----------------------------------------------------------------------------
* Tank-like source
* ----------------------------------------------------------------------------
* Each side sees the band 0 tank, 300 ohm with 88 fF and 74 pH to vcc, so the
* follower current pulses meet the tank's capacitance. The sweep source adds
* its raised-cosine envelope in phase with the steady source.

vlow1     low1    vcc    sin(0 {drive_low} {f_tank} 0 0 0)  ac 1
vsweep1   drive1  low1   am(0 {drive_half} {drive_half} {1/t_sweep} {f_tank} {t_start} -90 0)
xrp1      drive1  c1     0  rppd  w=2u  l=2.05u
l1        c1      vcc    74p
xct1      c1      vcc    cap_cmim  w=7.6u  l=7.6u

vlow2     low2    vcc    sin(0 {drive_low} {f_tank} 0 0 180)  ac 1 180
vsweep2   drive2  low2   am(0 {drive_half} {drive_half} {1/t_sweep} {f_tank} {t_start} -90 180)
xrp2      drive2  c2     0  rppd  w=2u  l=2.05u
l2        c2      vcc    74p
xct2      c2      vcc    cap_cmim  w=7.6u  l=7.6u

* ----------------------------------------------------------------------------
* Detector, comparator and logic load
* ----------------------------------------------------------------------------

xdetector    c1  c2  thn  thp  detector  replica  nbias  vcc  0  peak_detector
xcomparator  detector  replica  nbias  vcc  vddl  0  cmp  comparator
xload        cmp_buffered  cmp  vddl  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(c1) v(c2) v(cmp)

* KLU solves the matrix. At the typical corner it gave the same trip in a
* quarter less time.
option klu

* tune the source to the tank's resonance
ac lin 201 50e9 70e9
let response = abs(v(c1))
meas ac f_res max_at response
meas ac gain_res max response
let t_first = floor(t_settle*f_res)/f_res
set f_value = "$&f_res"
alterparam f_tank = $&f_res
alterparam tank_gain = $&gain_res
alterparam t_start = $&t_first
reset

tran 0.5p $&t_stop 0 0.5p

* crossings of the comparator output during the sweep
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(cmp)=$&vddl_half rise=1 from=$&t_settle
if t_rise < 0
  echo "offset: cmp did not rise during the sweep"
  echo "trip_mv = 99999"
  quit 1
end
meas tran t_fall when v(cmp)=$&vddl_half fall=1 from=$&t_rise
if t_fall < 0
  echo "offset: cmp did not fall during the sweep"
  echo "trip_mv = 99999"
  quit 1
end

* fundamental amplitude over the period before each crossing
let swing = (v(c1) - v(c2))/2
let swing_sin = swing*sin(2*pi*$f_value*time)
let swing_cos = swing*cos(2*pi*$f_value*time)
let t_rise0 = t_rise - 1/$f_value
let t_fall0 = t_fall - 1/$f_value
meas tran rise_sin integ swing_sin from=$&t_rise0 to=$&t_rise
meas tran rise_cos integ swing_cos from=$&t_rise0 to=$&t_rise
meas tran fall_sin integ swing_sin from=$&t_fall0 to=$&t_fall
meas tran fall_cos integ swing_cos from=$&t_fall0 to=$&t_fall
let trip_rise = 2000*$f_value*sqrt(rise_sin^2 + rise_cos^2)
let trip_fall = 2000*$f_value*sqrt(fall_sin^2 + fall_cos^2)
let trip = (trip_rise + trip_fall)/2
echo "trip_rise_mv = $&trip_rise"
echo "trip_fall_mv = $&trip_fall"
echo "trip_mv = $&trip"
.endc

.end
