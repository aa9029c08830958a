detstep
* ----------------------------------------------------------------------------
* detstep.sp   hold node settling after a tank amplitude down-step
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The tank amplitude steps from amp_high to amp_low at a zero crossing of the
* carrier. The tank's own envelope time constant, about 60 ps, shapes the edge.
* Both levels can be set from the command line to time small decisions.

.param thn_drop  = 0.427       $ thn = vdd - 0.427
.param thp_drop  = 0.1         $ thp = vdd - 0.1
.param amp_high  = 0.6         $ tank amplitude before the step
.param amp_low   = 0.394       $ tank amplitude after the step, 6 mV under the trip
.param step_time = 4n          $ bias settling at the high amplitude
.param t_stop    = 9n
.param f_tank    = 60e9        $ replaced by the tank's resonance
.param tank_gain = 1           $ replaced by the tank's gain at resonance
.param load_gain = 0.95        $ followers' large-signal load
.param t_step    = 4n          $ replaced by a whole number of periods

.param drive_high = {amp_high/tank_gain/load_gain}
.param drive_step = {(amp_high-amp_low)/tank_gain/load_gain}

.csparam t_stop = {t_stop}
.csparam step_time = {step_time}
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
* Each side sees the band 0 tank, 300 ohm with 88 fF and 74 pH to vcc. The
* step source starts in antiphase at t_step and takes the difference off.

vhigh1    high1   vcc    sin(0 {drive_high} {f_tank} 0 0 0)  ac 1
vstep1    drive1  high1  sin(0 {drive_step} {f_tank} {t_step} 0 180)
xrp1      drive1  c1     0  rppd  w=2u  l=2.05u
l1        c1      vcc    74p
xct1      c1      vcc    cap_cmim  w=7.6u  l=7.6u

vhigh2    high2   vcc    sin(0 {drive_high} {f_tank} 0 0 180)  ac 1 180
vstep2    drive2  high2  sin(0 {drive_step} {f_tank} {t_step} 0 0)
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
save v(c1) v(c2) v(cmp) v(xdetector.hold)

* tune the source to the tank's resonance
ac lin 201 50e9 70e9
let response = abs(v(c1))
meas ac f_res max_at response
meas ac gain_res max response
let t_first = floor(step_time*f_res)/f_res
set f_value = "$&f_res"
set t_value = "$&t_first"
alterparam f_tank = $&f_res
alterparam tank_gain = $&gain_res
alterparam t_step = $&t_first
reset

tran 0.5p $&t_stop 0 0.5p

* tank amplitude before and after the step, fundamental over two periods
let swing = (v(c1) - v(c2))/2
let swing_sin = swing*sin(2*pi*$f_value*time)
let swing_cos = swing*cos(2*pi*$f_value*time)
let t_before0 = $t_value - 2/$f_value
let t_after0 = t_stop - 2/$f_value
meas tran before_sin integ swing_sin from=$&t_before0 to=$t_value
meas tran before_cos integ swing_cos from=$&t_before0 to=$t_value
meas tran after_sin integ swing_sin from=$&t_after0 to=$&t_stop
meas tran after_cos integ swing_cos from=$&t_after0 to=$&t_stop
let amp_before = $f_value*sqrt(before_sin^2 + before_cos^2)
let amp_after = $f_value*sqrt(after_sin^2 + after_cos^2)
echo "step_from_v = $&amp_before"
echo "step_to_v = $&amp_after"

* comparator answer after the step
* A comparator that never answers is given the whole window after the step,
* which is a lower bound on its decision time and fails the row.
let t_answer = -1
meas tran t_answer when v(cmp)=$&vddl_half cross=last from=$t_value
if t_answer < 0
  echo "detstep: cmp did not change within the run"
  let t_answer = t_stop
end
let answer = (t_answer - $t_value)*1e9
echo "decide_ns = $&answer"

* least voltage across the hold node's tail device after the supply ramp
meas tran headroom min v(xdetector.hold) from=1.5n to=$&t_stop
echo "tail_headroom_v = $&headroom"

* hold node settling to 2 mV of its final value
* A step that keeps the hold node within 2 mV throughout settles at once.
let t_end0 = t_stop - 0.5n
meas tran hold_final avg v(xdetector.hold) from=$&t_end0 to=$&t_stop
let hold_error = abs(v(xdetector.hold) - hold_final)
meas tran error_peak max hold_error from=$t_value to=$&t_stop
if error_peak < 2e-3
  echo "settle_ns = 0"
else
  let t_settled = -1
  meas tran t_settled when hold_error=2m cross=last from=$t_value
  if t_settled < 0
    echo "detstep: no settling time found"
    echo "settle_ns = 99"
    quit 1
  end
  let settle = (t_settled - $t_value)*1e9
  echo "settle_ns = $&settle"
end
.endc

.end
