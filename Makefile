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
LAYOUT_DIR := build/layout
MERGED_DIR := build/merged
KLAYOUT   ?= klayout
COSIM_DIR := build/cosim
FLOW_DIR  := build/flow

.PHONY: setup main test test-python signoff pending rtl layout layout-rules extract crossings test-rtl test-cosim synth-check flow
.PHONY: model-cases model-crossings model-records tail-need band-codes band-codes-check

# ----------------------------------------------------------------------------
# Set-up, main job and tests
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole macro calibrating itself at the typical corner, bands 0 and 7.
main: setup rtl extract
	$(SIGNOFF) sim signoff/lisvo.toml cal --corner tt

test: setup rtl extract layout-rules test-python test-rtl test-cosim pending signoff band-codes-check

test-python:
	$(PYTHON) -m pytest -q tests

# Every configuration but the locked limits, whole. The macro's takes every
# core, and the smaller ones run beside it on one core each.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_LOGS    := build/signoff_logs
MACRO_CORES     := $(shell nproc)

signoff: rtl extract
	@mkdir -p $(SIGNOFF_LOGS)
	@pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cores=1; [ "$$name" = lisvo ] && cores=$(MACRO_CORES); \
	    echo "signoff run $$config -j $$cores"; \
	    $(SIGNOFF) run $$config -j $$cores > $(SIGNOFF_LOGS)/$$name.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	    cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Calibrated codes of the bands bench
# ----------------------------------------------------------------------------
# The bands bench holds each band at the code that the search ends on.
# band-codes runs the cal bench at the five corners in bands 0 and 7 and
# writes benches/band_codes.inc, with the FSM on the model for bands 1 to 6.
# band-codes-check fails when the sign-off run's cal bench ended on other
# codes than the table holds.

BAND_CODES_DIR := build/band_codes

band-codes: rtl extract
	-$(SIGNOFF) sim signoff/lisvo.toml cal -j 5 --corner tt,slow,fast,slow_hot,fast_cold --at band=0,7 --out $(BAND_CODES_DIR)
	$(PYTHON) tools/band_codes.py $(BAND_CODES_DIR)/spec/cal

band-codes-check:
	$(PYTHON) tools/band_codes.py --check build/signoff/lisvo/spec/cal

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench once at the crossings of process, passives and
# supplies, with make -k -j5 crossings, which goes on past a missed row. The
# cal bench is the only one that loads the buffer, so it runs in band 0,
# where the buffer's swing is least. The four targets run eight simulations
# at most, because more than the cores held cal runs past sign-off's
# 30-minute limit.

CROSSINGS        := slow_hot,fast_low,ss_bcs,ff_wcs,vcc_high_vddl_low,vcc_low_vddl_high
comma            := ,
empty            :=
space            := $(empty) $(empty)
CROSSINGS_CONFIG := signoff/crossings/lisvo_crossings.toml
CROSSINGS_DIR    := build/crossings

# The bands bench holds calibrated codes of the locked corners only, so it
# is not run at the crossings.
CROSSING_BENCHES := startup ampstep detstep cal

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-startup: rtl extract
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) startup -j 2 --corner $(CROSSINGS) --at band=0,7 --out $(CROSSINGS_DIR)/startup

crossings-cal: rtl extract
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) cal -j 3 --corner $(CROSSINGS) --at band=0 --out $(CROSSINGS_DIR)/cal

crossings-%: rtl extract
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $* -j 1 --corner $(CROSSINGS) --out $(CROSSINGS_DIR)/$*

# Tank amplitude and the pair's VCE against an ideal added tail current, in
# bands 0 and 7 at the five locked corners, for the tail's range (Tail range
# document). tools/tail_need.py reads the runs into the document's table.
tail-need: rtl extract
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) tailneed -j 5 --corner tt,slow,fast,slow_hot,fast_cold --at band=0,7 --out $(CROSSINGS_DIR)/tailneed
	$(PYTHON) tools/tail_need.py $(CROSSINGS_DIR)/tailneed/spec/tailneed

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout:
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    $(KLAYOUT) -zz -r layout/draw_core.py

# The kit's deck checks the space beside a wide line (M1.e, Mn.e and the like)
# with shielding, which hides the wide line's neighbour, so hold the drawn
# cells to those rules here without it.
layout-rules: layout
	$(PYTHON) tools/wide_space.py $(LAYOUT_DIR)/core_pair.gds $(LAYOUT_DIR)/band_bank.gds $(LAYOUT_DIR)/tail_dac.gds

# The macro's benches take the bank and DAC with their like parallel fingers
# folded under m and their shorted dummies dropped, which runs them about
# three times faster. The core's own rows keep every unit apart for its
# mismatch.
extract: layout
	$(SIGNOFF) extract signoff/lisvo_core.toml core_pair band_bank tail_dac
	@for cell in band_bank tail_dac; do \
	    $(PYTHON) tools/merge_devices.py build/extracted/$$cell.spice $(MERGED_DIR)/$$cell.spice || exit 1; \
	done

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

# The stock OpenROAD flow on one core, timed at the slow and fast corners.
flow:
	$(PYTHON) benches/flow.py $(FLOW_DIR)

# ----------------------------------------------------------------------------
# Real-number model, outside CI
# ----------------------------------------------------------------------------
# The logic bench searches on the parameter sets that the model bench writes
# at the three corners, kept in tests/cases/model. model-cases writes them
# again from the current design.

MODEL_DIR     := build/model
MODEL_CASES   := tests/cases/model
MODEL_DRAWS   := 1000
MODEL_SOURCES := rtl/cal_fsm.sv rtl/lisvo_model.sv benches/model_calibration.sv

# A missed model row at a corner does not stop the sets, but a run that
# printed no model figures does.
MODEL_CORNERS := tt slow fast slow_hot fast_cold

model-cases: rtl extract
	-$(SIGNOFF) sim signoff/lisvo.toml model -j 5 --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --out $(MODEL_DIR)/cases
	@for corner in $(MODEL_CORNERS); do \
	    grep -q "^freq_err_pct" $(MODEL_DIR)/cases/spec/model/$$corner/command.log \
	        || { echo "model-cases: no model run at $$corner"; exit 1; }; \
	    { echo "# copied by make model-cases from the model bench at corner $$corner"; \
	      cat $(MODEL_DIR)/cases/spec/model/$$corner/model_parameters.txt; } \
	        > $(MODEL_CASES)/$$corner.txt || exit 1; \
	done

# A missed row at a crossing (ss_bcs misses model_band_low, as the bands
# bench does there) does not stop the records, but a run that printed no
# model figures does.
model-crossings: rtl extract
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) model -j 6 --corner $(CROSSINGS) --out $(MODEL_DIR)/crossings
	@for corner in $(subst $(comma), ,$(CROSSINGS)); do \
	    grep -q "^freq_err_pct" $(MODEL_DIR)/crossings/spec/model/$$corner/command.log \
	        || { echo "model-crossings: no model run at $$corner"; exit 1; }; \
	done

# Calibration on the model over offset draws of 4 mV sigma, each band at
# vtune 0.7 V, for the three corners and the crossings.
model-records: model-crossings
	@mkdir -p $(MODEL_DIR)/records
	@for parameters in $(MODEL_CASES)/*.txt $(MODEL_DIR)/crossings/spec/model/*/model_parameters.txt; do \
	    name=$$(basename $$parameters .txt); \
	    [ "$$name" = model_parameters ] && name=$$(basename $$(dirname $$parameters)); \
	    $(IVERILOG) -g2012 -Wall -o $(MODEL_DIR)/records/$$name.vvp \
	        -Pmodel_calibration.PARAMETERS=\"$$(realpath $$parameters)\" \
	        -Pmodel_calibration.DRAWS=$(MODEL_DRAWS) $(MODEL_SOURCES) || exit 1; \
	    $(VVP) -n $(MODEL_DIR)/records/$$name.vvp > $(MODEL_DIR)/records/$$name.txt || exit 1; \
	    echo "== $$name"; grep -v finish $(MODEL_DIR)/records/$$name.txt; \
	done
