cal_logic co-simulation at the typical corner, target code 13
* ----------------------------------------------------------------------------
* cal_logic_cosim.sp   FSM search through kit cells and bridges
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 27
.param vddl = 1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* copy with the project root written in, made by make test-cosim
.include cal_logic.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* en rises 0.1 ns after a clock edge, the latest phase, so that done comes
* as late as the sequence allows. Code 13 clears bit 5 at the first
* decision, so that code5 leaves the start code's high level too, and bits
* 2 and 3 leave it at the first trial.

.param target   = 13
.param period   = 4n
.param edge     = 100p
.param en_start = 18.1n

vvddl    vddl     0  {vddl}
vtarget  target   0  {target}

* clock, reset and enable through 50 ohm
vclk     clk_src  0  pulse(0 {vddl} 2n {edge} {edge} {period/2 - edge} {period})
rclk     clk_src  clk    50
vrst     rst_src  0  pwl(0 0 5n 0 {5n + edge} {vddl})
rrst     rst_src  rst_n  50
ven      en_src   0  pwl(0 0 {en_start} 0 {en_start + edge} {vddl})
ren      en_src   en     50

* ----------------------------------------------------------------------------
* Amplitude and comparator
* ----------------------------------------------------------------------------
* The amplitude, in LSB, follows the code with a 0.4 ns time constant. The
* comparator reads low until 6.5 ns after en, when start-up, detector and
* comparator have settled, and then reads high above the target code.

bcode    code_sum  0  v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / {vddl}
rhold    code_sum  amplitude  1k
chold    amplitude 0  0.4p
vvalid   valid     0  pwl(0 0 {en_start + 6.5n} 0 {en_start + 6.6n} 1)
bcmp     cmp_src   0  v = {vddl} * v(valid) * (0.5 + 0.5 * tanh(20 * (v(amplitude) - v(target) - 0.5)))
rcmp     cmp_src   cmp  1k

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------

xdut clk rst_n en cmp code0 code1 code2 code3 code4 code5 done vddl 0 cal_logic

* switch gates and wire
cload0     code0  0  5f
cload1     code1  0  5f
cload2     code2  0  5f
cload3     code3  0  5f
cload4     code4  0  5f
cload5     code5  0  5f
cload_done done   0  5f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

save v(en) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10p 60n

* A failed measure keeps the value set here.
let half   = @vvddl[dc] / 2
let expect = @vtarget[dc]
let t_en   = -1
let t_done = -1
meas tran t_en   when v(en)=$&half   rise=1
meas tran t_done when v(done)=$&half rise=1

* idle code before en
meas tran idle0 find v(code0) at=15n
meas tran idle1 find v(code1) at=15n
meas tran idle2 find v(code2) at=15n
meas tran idle3 find v(code3) at=15n
meas tran idle4 find v(code4) at=15n
meas tran idle5 find v(code5) at=15n

* First trial, between E2 at 30 ns and E3 at 34 ns. A bit order swapped
* between the FSM and the pins shows here, where the final code can hide it.
meas tran trial0 find v(code0) at=33n
meas tran trial1 find v(code1) at=33n
meas tran trial2 find v(code2) at=33n
meas tran trial3 find v(code3) at=33n
meas tran trial4 find v(code4) at=33n
meas tran trial5 find v(code5) at=33n

* final code
meas tran level0 find v(code0) at=58n
meas tran level1 find v(code1) at=58n
meas tran level2 find v(code2) at=58n
meas tran level3 find v(code3) at=58n
meas tran level4 find v(code4) at=58n
meas tran level5 find v(code5) at=58n

* values kept when an expression fails
let code    = 0
let idle    = 0
let trial   = 0
let settled = 0
let passed  = 0
let code    = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half) + 8 * (level3 gt half) + 16 * (level4 gt half) + 32 * (level5 gt half)
let idle    = (idle0 gt half) + 2 * (idle1 gt half) + 4 * (idle2 gt half) + 8 * (idle3 gt half) + 16 * (idle4 gt half) + 32 * (idle5 gt half)
let trial   = (trial0 gt half) + 2 * (trial1 gt half) + 4 * (trial2 gt half) + 8 * (trial3 gt half) + 16 * (trial4 gt half) + 32 * (trial5 gt half)
let settled = (abs(level0 - half) gt 0.8 * half) and (abs(level1 - half) gt 0.8 * half) and (abs(level2 - half) gt 0.8 * half) and (abs(level3 - half) gt 0.8 * half) and (abs(level4 - half) gt 0.8 * half) and (abs(level5 - half) gt 0.8 * half)
let delay   = (t_done - t_en) * 1e9
echo "cosim_idle_code = $&idle"
echo "cosim_trial_code = $&trial"
echo "cosim_code = $&code"
echo "cosim_t_done_ns = $&delay"

* Every condition must hold, or the run fails. done is held to the FSM's
* budget of 39 ns, 40 ns less the output path at the slow corner.
let passed = (t_en gt 0) and (t_done gt 0) and (delay le 39) and (code eq expect) and (idle eq 40) and (trial eq 32) and settled
if passed
    echo "cosim PASS"
    quit 0
end
echo "cosim FAIL: done $&delay ns after en, code $&code, idle code $&idle, first trial $&trial, expected $&expect"
quit 1
.endc

.end
