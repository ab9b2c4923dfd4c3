# -----------------------------------------------------------------------------
# Makefile   Tests, benches and sign-off of the PLL
# -----------------------------------------------------------------------------
CONFIG   := signoff/pll.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV     := build/venv
PYTHON   := python3
BENCHES  := vco_bank vco_z11 vco_start vco_cvar div23_ratio div23_speed div23_window \
            div23_chain counter_ratio pfd_reset cp_current pfd_cp_gain \
            cp_node bias_currents qdac_gain lpf_ac mash_cosim

.PHONY: setup tools venv test rtl-test py-test lock loop-full model logic flow gate-level behav \
        benches layout layout-plot crossings tuning-plot coldlock-plot noise-plot signoff clean

# Every recipe runs the environment's python3, and so does every bench that
# signoff starts from one.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# =============================================================================
# Set-up
# =============================================================================
setup: tools venv

# simulator versions
tools:
	@tools/versions.sh

# Python packages in a virtual environment, since the system's Python refuses
# pip outside one
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@rm -rf $(VENV)
	python3 -m venv $(VENV) || { echo "make: python3 -m venv failed; Debian's python3-venv provides it"; exit 1; }
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# own tests
test: py-test rtl-test

py-test: setup
	$(PYTHON) -m pytest -q tests

rtl-test: tools
	$(MAKE) -C tests/rtl

# whole transistor loop at typical, with its lock-transient plot
# (the figures themselves are checked, so a row that fails still leaves the
# plot for inspection)
lock: setup layout
	@mkdir -p build
	-PLL_LOOP_PLOT=$(CURDIR)/doc/plots/lock_tt.png signoff sim $(CONFIG) loop --corner tt \
	    --out build/lock | tee build/lock_tt.log
	@grep -q "^freq_error_ppm = " build/lock/spec/loop/tt/command.log \
	    && grep -q "^power_mw = " build/lock/spec/loop/tt/command.log

# the whole transistor deck settled in one run (over an hour)
loop-full: setup layout
	PLL_LOOP_PLOT=$(CURDIR)/doc/plots/lock_full_tt.png signoff sim $(CONFIG) loop_full --corner tt

# block measurements, fit and loop model at typical
model: setup
	signoff sim $(CONFIG) model --corner tt --samples 0

# phase noise by source at typical, from the budget of a full model run
# (made here when NOISE_RUN holds none yet; signoff sim exits 1 while a row
# fails, so the plot step checks that the budget file exists)
NOISE_RUN ?= build/noise

noise-plot: setup
	@test -f $(NOISE_RUN)/spec/model/tt/noise_budget.json \
	    || signoff sim $(CONFIG) model --corner tt --samples 0 --out $(NOISE_RUN) || true
	$(PYTHON) -m noise.plot $(NOISE_RUN)/spec/model/tt/noise_budget.json doc/plots/phase_noise_tt.png

# control logic's self-checking bench around the model, and its reset test
logic: setup
	signoff sim $(CONFIG) logic

# tuning of every band at the three corners, one panel each
TUNING_CORNERS := tt ss_hot ff_cold

tuning-plot: setup
	@for corner in $(TUNING_CORNERS); do \
	    signoff sim $(CONFIG) vco_bank --corner $$corner --out build/tuning/$$corner || exit 1; \
	done
	$(PYTHON) -m pllsim.plots tuning doc/plots/tuning.png \
	    $(foreach corner,$(TUNING_CORNERS),$(corner)=build/tuning/$(corner)/spec/vco_bank/$(corner)/run.log)

# cold start with band search, from the model bench's relock run on channel 19
# (signoff sim exits 1 while the jitter row has no figure, so the plot's own
# read of the relock log is the check)
coldlock-plot: setup
	@rm -rf build/coldlock
	-signoff sim $(CONFIG) model --corner tt --samples 0 --out build/coldlock
	$(PYTHON) -m pllsim.plots coldlock \
	    build/coldlock/spec/model/tt/model_relock_ch19/model_relock.log doc/plots/cold_lock_tt.png

# stock flow of the control logic through routing, with its slack and power
flow: setup
	signoff sim $(CONFIG) flow

# Routed logic's lock windows under SDF at the slow and fast corners, outside
# CI (about 25 minutes a corner on a loaded machine). It reads the flow's
# results in FLOW_WORK and runs the flow there first when they are missing.
FLOW_WORK ?= build/flow
WINDOWS   ?= 10000

gate-level: setup
	@if [ -f $(FLOW_WORK)/results/sky130hd/pll_ctrl/base/6_final.v ]; then \
	    $(PYTHON) -m pllsim.flow --reuse $(FLOW_WORK); \
	else \
	    SIGNOFF_DIR=$(FLOW_WORK) $(PYTHON) -m pllsim.flow; \
	fi
	tests/gate/run.sh $(FLOW_WORK) build/gate-level $(WINDOWS)

# loop on behavioural stand-ins, for debugging
behav: setup
	signoff sim $(CONFIG) loop_behav --corner tt

# every block bench at typical
benches: setup layout
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# drawn prescaler, from its Magic script
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/gds
	@rm -f build/gds/div23.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/div23.tcl </dev/null >build/layout.log 2>&1 \
	    || { tail -20 build/layout.log; exit 1; }
	@test -s build/gds/div23.gds || { tail -20 build/layout.log; echo "error: no build/gds/div23.gds"; exit 1; }
	@grep "DRC errors" build/layout.log

# picture of the drawn prescaler for the datasheet
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/div23.gds doc/plots/div23_layout.png

# Block benches once at the corner crossings, outside CI. The prescaler's
# benches read its layout once it has one: CROSS_FLAGS=--schematic keeps them
# on the schematic.
CROSSINGS     ?= ss_cold ff_hot ss_rclow ff_rchigh
CROSS_BENCHES ?= bias_currents vco_start vco_bank div23_ratio div23_window \
                 counter_ratio pfd_reset cp_current qdac_gain lpf_ac
CROSS_FLAGS   ?=

crossings: setup layout
	CROSSINGS="$(CROSSINGS)" CROSS_BENCHES="$(CROSS_BENCHES)" CROSS_FLAGS="$(CROSS_FLAGS)" \
	    crossings/run.sh

# Sign-off of every configuration side by side, each timed into its own log,
# then the logs, each run's wall and CPU time, and the open list. The loop
# benches of signoff/pll.toml set the wall time, so the short configurations
# run beside it.
signoff: setup layout
	@status=0; pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( began=$$(date +%s); code=0; signoff run $$config >build/signoff-$$name.log 2>&1 || code=$$?; \
	      echo "signoff run $$config: $$(( $$(date +%s) - began )) s wall" >>build/signoff-$$name.log; \
	      exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	    $(PYTHON) -m pllsim.walltime build/signoff/$$name/report.json || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
