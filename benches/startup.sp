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
vthn     thn_s    0        pwl(0 0 1n {vdd - 0.431})
rthn     thn_s    thn      1k
vthp     thp_s    0        pwl(0 0 1n {vdd - 0.1})
rthp     thp_s    thp      1k

* ----------------------------------------------------------------------------
* Band and logic inputs
* ----------------------------------------------------------------------------
* rst_n is held low, so the FSM drives its first code, 10000. The clock's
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
+        clk rst_n en done code0 code1 code2 code3 code4 outp outn   lisvo_top
xloadp   outp     0        cap_cmim     w=4.4u  l=4.4u               $ 30 fF
xloadn   outn     0        cap_cmim     w=4.4u  l=4.4u
xdoneld  done     0        cparasitic   c=5f
xcode0   code0    0        cparasitic   c=5f
xcode1   code1    0        cparasitic   c=5f
xcode2   code2    0        cparasitic   c=5f
xcode3   code3    0        cparasitic   c=5f
xcode4   code4    0        cparasitic   c=5f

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

tran 0.4p 5n 0 0.4p

* Settled amplitude
meas tran c1_top    max  v(xdut.xana.c1) from=4.5n to=5n
meas tran c1_bottom min  v(xdut.xana.c1) from=4.5n to=5n
let settled = (c1_top - c1_bottom) / 2
let middle  = (c1_top + c1_bottom) / 2

* First peak at 90 % of it
* Peaks are taken from the settled mid level, which sits below vcc because
* the swing is not symmetric about it.
let excess = v(xdut.xana.c1) - middle - 0.9 * settled
meas tran t_osc when excess=0 rise=1
let t_osc_ns = t_osc / 1e-9
echo "t_osc_ns = $&t_osc_ns"
echo "settled_v = $&settled"

* Gate line settling after the ramp
* The last crossing of 98 % counts, so that ringing of the line is included.
meas tran gate_final avg v(xdut.xana.xdac.gref) from=4.5n to=5n
let gate_error = v(xdut.xana.xdac.gref) - 0.98 * gate_final
meas tran t_gate when gate_error=0 cross=last
let gate_ns = (t_gate - 1e-9) / 1e-9

* A line that settles before the ramp ends counts as 0.
if gate_ns < 0
  let gate_ns = 0
end
echo "gate_settle_ns = $&gate_ns"
.endc
.end
