* ----------------------------------------------------------------------------
* cal.sp   whole-macro calibration from a supply ramp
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
* The supplies are in range at 1 ns, and rst_n and en rise then, the earliest
* time that the port table allows. The clock's first edge comes during the
* ramp, because the co-simulated flip-flops take their reset on a clock edge
* where a kit flip-flop takes it at once.

vband0   band0_s  0        pwl(0 0 1n {vddl * (band % 2)})
vband1   band1_s  0        pwl(0 0 1n {vddl * (floor(band / 2) % 2)})
vband2   band2_s  0        pwl(0 0 1n {vddl * (floor(band / 4) % 2)})
rband0   band0_s  band0    100
rband1   band1_s  band1    100
rband2   band2_s  band2    100
vclk     clk_s    0        pulse(0 {vddl} 0.6n 50p 50p 1.95n 4n)
rclk     clk_s    clk      50
vrst     rst_s    0        pwl(0 0 0.95n 0 1n {vddl})
rrst     rst_s    rst_n    100
ven      en_s     0        pwl(0 0 0.95n 0 1n {vddl})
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
* 1 mV of differential imbalance at the end of the ramp, a bench stimulus on
* the inner tank nodes.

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
save done vddl code0 code1 code2 code3 code4 code5
save outp outn vcc_s vddl_s vcc#branch vddl#branch
save xdut.xana.c1 xdut.xana.c2 xdut.xana.tail

* The step is held to 0.5 ps, 30 a period. It moves the calibrated amplitude
* by under 1 mV from a step of 0.4 ps.
tran 0.4p 41n 0 0.5p

* Calibration time
let done_level = v(done) - 0.5 * v(vddl)
meas tran t_done when done_level=0 rise=1
let t_cal_ns = (t_done - 0.975e-9) / 1e-9
echo "t_cal_ns = $&t_cal_ns"

* Window after done
let t_from = t_done + 1e-9
let t_to   = t_done + 3e-9
meas tran c1_top    max v(xdut.xana.c1) from=$&t_from to=$&t_to
meas tran c1_bottom min v(xdut.xana.c1) from=$&t_from to=$&t_to
let amp_v = (c1_top - c1_bottom) / 2
echo "amp_v = $&amp_v"

* Waveform halves
* The detector reads the larger positive peak of c1 and c2 about their
* means, which a common-mode second harmonic sets apart from amp_v.
meas tran c1_mean avg v(xdut.xana.c1) from=$&t_from to=$&t_to
meas tran c2_top  max v(xdut.xana.c2) from=$&t_from to=$&t_to
meas tran c2_mean avg v(xdut.xana.c2) from=$&t_from to=$&t_to
let c1_rise_v = c1_top - c1_mean
let c1_fall_v = c1_mean - c1_bottom
let c2_rise_v = c2_top - c2_mean
echo "c1_rise_v = $&c1_rise_v"
echo "c1_fall_v = $&c1_fall_v"
echo "c2_rise_v = $&c2_rise_v"

* Buffer swing
let out_diff = v(outp) - v(outn)
meas tran out_top    max out_diff from=$&t_from to=$&t_to
meas tran out_bottom min out_diff from=$&t_from to=$&t_to
let buf_vpp_mv = (out_top - out_bottom) * 1000
echo "buf_vpp_mv = $&buf_vpp_mv"

* Power of both supplies
let supply_power = -v(vcc_s) * i(vcc) - v(vddl_s) * i(vddl)
meas tran power_avg avg supply_power from=$&t_from to=$&t_to
let power_mw = power_avg * 1000
echo "power_mw = $&power_mw"

* Core stress, en to done
let vce1 = v(xdut.xana.c1) - v(xdut.xana.tail)
let vce2 = v(xdut.xana.c2) - v(xdut.xana.tail)
meas tran vce1_top max vce1 from=0.975n to=$&t_done
meas tran vce2_top max vce2 from=0.975n to=$&t_done
meas tran vce1_least min vce1 from=$&t_from to=$&t_to
meas tran vce2_least min vce2 from=$&t_from to=$&t_to
let vce_peak_v  = max(vce1_top, vce2_top)
let vce_least_v = min(vce1_least, vce2_least)
echo "vce_peak_v = $&vce_peak_v"
echo "vce_least_v = $&vce_least_v"

* Final code
meas tran code_0 avg v(code0) from=$&t_from to=$&t_to
meas tran code_1 avg v(code1) from=$&t_from to=$&t_to
meas tran code_2 avg v(code2) from=$&t_from to=$&t_to
meas tran code_3 avg v(code3) from=$&t_from to=$&t_to
meas tran code_4 avg v(code4) from=$&t_from to=$&t_to
meas tran code_5 avg v(code5) from=$&t_from to=$&t_to
meas tran logic_high avg v(vddl) from=$&t_from to=$&t_to
let code = floor(code_0 / logic_high + 0.5)
let code = code + 2 * floor(code_1 / logic_high + 0.5)
let code = code + 4 * floor(code_2 / logic_high + 0.5)
let code = code + 8 * floor(code_3 / logic_high + 0.5)
let code = code + 16 * floor(code_4 / logic_high + 0.5)
let code = code + 32 * floor(code_5 / logic_high + 0.5)
echo "code = $&code"

* Waveforms for the datasheet's calibration plot
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt v(xdut.xana.c1) v(xdut.xana.c2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(done) v(vddl)
.endc
.end
