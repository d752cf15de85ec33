# ==========================================================================
# Makefile : netlists, model, tests and sign-off of ullfracn
# ==========================================================================

PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)/python
export PDK_ROOT   ?= /opt/pdk
BUILD   := build

.PHONY: all setup netlists model test loop loop-whole plots noise-plot signoff clean

all: netlists model

setup:
	bash .ci/setup

# ---------------------------------------------------------------- views
netlists:
	$(PYTHON) -m ullfracn.netlist $(BUILD)/netlist

model:
	mkdir -p $(BUILD)/model
	$(PYTHON) -m ullfracn.build osc --folder $(BUILD)/model
	$(PYTHON) -m ullfracn.build datapath --folder $(BUILD)/model

# ---------------------------------------------------------------- checks
test: setup
	$(PYTHON) -m pytest -q tests

loop: setup netlists model
	signoff sim signoff/ullfracn.toml loop --corner tt
	$(PYTHON) -m ullfracn.lockplot $(BUILD)/signoff/ullfracn.sim.loop/spec/loop/tt doc/plots/lock_tt.png settle

# the whole transistor deck for 2.5 us at tt, over an hour
loop-whole: setup netlists model
	signoff sim signoff/ullfracn.toml loop_whole --corner tt
	$(PYTHON) -m ullfracn.lockplot $(BUILD)/signoff/ullfracn.sim.loop_whole/spec/loop_whole/tt doc/plots/lock_whole_tt.png loop

plots: setup
	signoff sim signoff/ullfracn.toml ring --corner tt
	$(PYTHON) -m ullfracn.ring_bench --plot

# the model bench at tt and its phase noise by source
noise-plot: setup netlists model
	signoff sim signoff/ullfracn.toml model --corner tt
	$(PYTHON) -m ullfracn.budget --plot $(BUILD)/signoff/ullfracn.sim.model/spec/model/tt doc/plots/phase_noise_tt.png

signoff: setup netlists model
	signoff run signoff/ullfracn.toml

clean:
	rm -rf $(BUILD)
