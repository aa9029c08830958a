* ----------------------------------------------------------------------------
* cal_logic.spice   calibration FSM behind kit logic cells
* ----------------------------------------------------------------------------

.subckt cal_logic clk rst_n en cmp code0 code1 code2 code3 code4 code5 done vddl gnd

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* input buffers
xin_clk    clk_buf    clk    vddl gnd sg13g2_buf_1  $ restores the input edge
xin_rst_n  rst_n_buf  rst_n  vddl gnd sg13g2_buf_1  $ restores the input edge
xin_en     en_buf     en     vddl gnd sg13g2_buf_1  $ restores the input edge
xin_cmp    cmp_buf    cmp    vddl gnd sg13g2_buf_1  $ one load on the comparator

* One threshold at half the logic supply, so that no input is ever unknown.
* The buffers carry the real delay, so the bridge adds the least it allows.
ain [clk_buf rst_n_buf en_buf cmp_buf] [clk_d rst_n_d en_d cmp_d] cal_logic_in
.model cal_logic_in adc_bridge
+ in_low     = {vddl/2}
+ in_high    = {vddl/2}
+ rise_delay = 1p
+ fall_delay = 1p

* ----------------------------------------------------------------------------
* FSM
* ----------------------------------------------------------------------------
* Icarus maps the module's ports in declaration order, code[5] first. The
* model keeps the one-line form in which the sign-off tool replaces $ROOT.
* The delay stands for the clock-to-output time of a kit flip-flop, which
* its Liberty gives as 0.29 to 0.37 ns. 350 ps is used because an output
* event at 300 ps fell inside the comparator's settling after the supply ramp
* and stopped the transient with a time step too small.

afsm [clk_d rst_n_d en_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d done_d] cal_fsm_cosim
.model cal_fsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=350p

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

aout [code0_d code1_d code2_d code3_d code4_d code5_d done_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a done_a] cal_logic_out
.model cal_logic_out dac_bridge
+ out_low   = 0
+ out_high  = {vddl}
+ out_undef = {vddl/2}
+ t_rise    = 50p
+ t_fall    = 50p

* code drivers for the DAC switch gates
xout_code0  code0  code0_a  vddl gnd sg13g2_buf_4  $ switch gates and wire
xout_code1  code1  code1_a  vddl gnd sg13g2_buf_4  $ switch gates and wire
xout_code2  code2  code2_a  vddl gnd sg13g2_buf_4  $ switch gates and wire
xout_code3  code3  code3_a  vddl gnd sg13g2_buf_4  $ switch gates and wire
xout_code4  code4  code4_a  vddl gnd sg13g2_buf_4  $ switch gates and wire
xout_code5  code5  code5_a  vddl gnd sg13g2_buf_4  $ switch gates and wire
xout_done   done   done_a   vddl gnd sg13g2_buf_2  $ one port load

.ends cal_logic
