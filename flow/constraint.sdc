# ----------------------------------------------------------------------------
# constraint.sdc   calibration FSM timing at 250 MHz
# ----------------------------------------------------------------------------

current_design cal_fsm

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 4.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Cells and nets are derated 5 % early and late here, so that the flow
# repairs against the derated paths.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator input
# ----------------------------------------------------------------------------
# The code leaves the FSM about 0.35 ns after an edge and the comparator
# answers within the detector_decision row's 2.0 ns, so cmp is given 3.0 ns.
# Its earliest change is taken right at the edge.

set_input_delay -clock clk -max 3.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# ----------------------------------------------------------------------------
# Code and done outputs
# ----------------------------------------------------------------------------
# The DAC switch drivers and the macro's readback take the outputs 1.0 ns
# after the edge, which leaves the tail the rest of the cycle.

set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous enable and reset
# ----------------------------------------------------------------------------
# en has no phase relation to clk and passes two synchroniser stages. The
# release of rst_n is asynchronous too, and safe while en_sync is low. Both
# keep a bound of one period to their flops, and neither has a hold or
# removal check. The zero input delay only names their clock.

set_input_delay -clock clk 0.0 [get_ports {en rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
