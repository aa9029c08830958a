# ----------------------------------------------------------------------------
# Makefile   LISVO build and test targets
# ----------------------------------------------------------------------------

IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice
YOSYS     ?= yosys

RTL_DIR   := build/rtl
COSIM_DIR := build/cosim

.PHONY: rtl test-rtl test-cosim synth-check

# ----------------------------------------------------------------------------
# Calibration FSM
# ----------------------------------------------------------------------------

rtl: $(RTL_DIR)/cal_fsm.vvp

$(RTL_DIR)/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -o $@ $<

test-rtl:
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -o $(RTL_DIR)/tb_cal_fsm.vvp rtl/cal_fsm.sv tests/rtl/tb_cal_fsm.sv
	$(VVP) -n $(RTL_DIR)/tb_cal_fsm.vvp

# ngspice keeps $ROOT as text and lowers its case, so the copy of the block
# gets a relative root.
test-cosim: rtl
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	sed 's|\$$ROOT|../..|g' spice/cal_logic.spice > $(COSIM_DIR)/cal_logic.spice
	cd $(COSIM_DIR) && $(NGSPICE) -b ../../tests/cases/cosim/cal_logic_cosim.sp

synth-check:
	TMPDIR=/tmp $(YOSYS) -p "read_slang rtl/cal_fsm.sv; synth -top cal_fsm; check -assert; stat"
