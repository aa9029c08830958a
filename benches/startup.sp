* ----------------------------------------------------------------------------
* startup.sp   oscillation from a supply ramp at the first code
* ----------------------------------------------------------------------------

.include ../spice/lisvo_top.spice

* ----------------------------------------------------------------------------
* Supplies and bias, ramped from 0 in 1 ns
* ----------------------------------------------------------------------------

vcc      vcc_s    0        pwl(0 0 1n {vdd})
rcc      vcc_s    vcc      0.2
vddl     vddl_s   0        pwl(0 0 1n {vddl})
rddl     vddl_s   vddl     0.5
iref     vcc      iref     pwl(0 0 1n 100u)
rref     vcc      iref     200k
vtune    vtune_s  0        pwl(0 0 1n 0.7)
rtune    vtune_s  vtune    1k
vthn     thn_s    0        pwl(0 0 1n {vdd - 0.427})
rthn     thn_s    thn      1k
vthp     thp_s    0        pwl(0 0 1n {vdd - 0.1})
rthp     thp_s    thp      1k

* ----------------------------------------------------------------------------
* Band and logic inputs
* ----------------------------------------------------------------------------
* rst_n is held low, so the FSM drives its first code, 101000, the upper
* range's code 8. The clock's
* first edge comes during the ramp, because the co-simulated flip-flops take
* their reset on a clock edge where a kit flip-flop takes it at once.

vband0   band0_s  0        pwl(0 0 1n {vddl * (band % 2)})
vband1   band1_s  0        pwl(0 0 1n {vddl * (floor(band / 2) % 2)})
vband2   band2_s  0        pwl(0 0 1n {vddl * (floor(band / 4) % 2)})
rband0   band0_s  band0    100
rband1   band1_s  band1    100
rband2   band2_s  band2    100
vclk     clk_s    0        pulse(0 {vddl} 0.6n 50p 50p 1.95n 4n)
rclk     clk_s    clk      50
vrst     rst_s    0        0
rrst     rst_s    rst_n    100
ven      en_s     0        0
ren      en_s     en       100

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

xdut     vcc 0 vddl iref vtune thn thp band0 band1 band2
+        clk rst_n en done code0 code1 code2 code3 code4 code5 outp outn
+                                                                    lisvo_top
xloadp   outp     0        cap_cmim     w=4.4u  l=4.4u               $ 30 fF
xloadn   outn     0        cap_cmim     w=4.4u  l=4.4u
xdoneld  done     0        cparasitic   c=5f
xcode0   code0    0        cparasitic   c=5f
xcode1   code1    0        cparasitic   c=5f
xcode2   code2    0        cparasitic   c=5f
xcode3   code3    0        cparasitic   c=5f
xcode4   code4    0        cparasitic   c=5f
xcode5   code5    0        cparasitic   c=5f

* ----------------------------------------------------------------------------
* Tank seed
* ----------------------------------------------------------------------------
* The 1 mV differential imbalance is 50 aC across the 50 fF differential tank
* capacitance, injected at the end of the ramp. It is a bench stimulus on the
* inner tank nodes, reached by their flattened names.

ikick    xdut.xana.c2  xdut.xana.c1  pulse(0 7u 1n 2p 2p 5p 1)

.control
set num_threads=1
option noinit

* Trapezoidal integration, because gear damps the tank numerically. reltol
* stays at 1e-4: at 1e-3 the step at an FSM output event collapsed and the
* transient stopped.
option method=trap reltol=1e-4

* KLU solves the matrix, as it gives the default solver's waveforms in less
* time. It would break .noise, which this deck does not run.
option klu

* trtol stays at its default of 7. The co-simulated FSM would make ngspice
* cut it to 1, which rejects one tank step in six and shortens the others.
set xtrtol=7

* Measured vectors only
save xdut.xana.xdac.gref xdut.xana.c1

* The step is held to 0.5 ps, 30 a period. The output step of 0.4 ps stays
* the grid that linearize gives.
tran 0.4p 5.5n 0 0.5p

* Gate line settling after the ramp
* The last crossing of 98 % counts, so that ringing of the line is included.
* A failed meas keeps its previous value, so each result starts from a
* value that marks a miss.
let gate_final = -1
meas tran gate_final avg v(xdut.xana.xdac.gref) from=5n to=5.5n
let gate_error = v(xdut.xana.xdac.gref) - 0.98 * gate_final
let t_gate = -1
meas tran t_gate when gate_error=0 cross=last
if gate_final > 0 and t_gate > 0
  let gate_ns = (t_gate - 1e-9) / 1e-9

  * A line that settles before the ramp ends counts as 0.
  if gate_ns < 0
    let gate_ns = 0
  end
  echo "gate_settle_ns = $&gate_ns"
else
  echo "startup: gate line measure failed"
end

* Swing of c1 on an even time grid
linearize v(xdut.xana.c1)
let c1 = v(xdut.xana.c1)
let step = time[1] - time[0]
let last = length(c1) - 1

* Settled swing and its drift
* The settled swing is taken over the last 0.5 ns and compared with the
* 0.5 ns before it. A drift over 1 mV means the run ended before the swing
* stopped moving, so no start-up time is given.
let window = floor(0.5e-9 / step)
let recent = c1[last - window, last]
let earlier = c1[last - 2 * window, last - window]
let settled = (vecmax(recent) - vecmin(recent)) / 2
let drift_mv = 1000 * ((vecmax(recent) - vecmin(recent)) / 2 - (vecmax(earlier) - vecmin(earlier)) / 2)
echo "settled_v = $&settled"
echo "drift_mv = $&drift_mv"

* Last window outside 10 % of the settled swing
* Windows of 25 ps hold at least one whole period in every band, so each
* window's half peak-to-peak is the swing there. The start-up time is the
* end of the last window whose swing is off the settled one by over 10 %.
let span = floor(25e-12 / step)
let first = floor(1e-9 / step)
let t_out = -1
let index = first
while index + span <= last
  let piece = c1[index, index + span]
  let swing = (vecmax(piece) - vecmin(piece)) / 2
  if abs(swing - settled) > 0.1 * settled
    let t_out = time[index + span]
  end
  let index = index + span
end

* The seed at 1 ns leaves the first window far under the settled swing, so a
* time before it means the loop failed. One after the reference windows' start
* means the swing never stayed within 10 %.
let t_osc_ns = t_out / 1e-9
let reference_ns = time[last - 2 * window] / 1e-9
if t_osc_ns < 1
  echo "startup: no window outside 10 %, swing measure failed"
else
  if t_osc_ns > reference_ns
    echo "startup: swing not within 10 % before the reference windows"
  else
    if abs(drift_mv) > 1
      echo "startup: settled swing still drifts, no start-up time"
    else
      echo "t_osc_ns = $&t_osc_ns"
    end
  end
end
.endc
.end
