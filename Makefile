# ----------------------------------------------------------------------------
# Makefile   LISVO build and test targets
# ----------------------------------------------------------------------------

IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice
YOSYS     ?= yosys
PYTHON    ?= python3
SIGNOFF   ?= signoff

RTL_DIR   := build/rtl
COSIM_DIR := build/cosim

.PHONY: setup main test test-python signoff pending rtl test-rtl test-cosim synth-check

# ----------------------------------------------------------------------------
# Set-up, main job and tests
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole macro calibrating itself at the typical corner, bands 0 and 7.
main: setup rtl
	$(SIGNOFF) sim signoff/lisvo.toml cal --corner tt

test: setup rtl test-python test-rtl test-cosim pending signoff

test-python:
	$(PYTHON) -m pytest -q tests

# Every configuration but the locked limits, whole.
signoff: rtl
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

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
