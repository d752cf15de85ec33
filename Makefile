# ==========================================================================
# Makefile : netlists, model, tests and sign-off of ullfracn
# ==========================================================================

PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)/python
export PDK_ROOT   ?= /opt/pdk
BUILD   := build
NF      ?=
LOOPDIR := $(BUILD)/signoff/ullfracn.sim.loop/spec/loop/tt

.PHONY: all setup netlists model test loop loop-whole drift plots signoff clean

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

# NF=12.37 runs the loop at another word; its plot is named after the word
loop: setup netlists model
	env $(if $(NF),NF=$(NF)) signoff sim signoff/ullfracn.toml loop --corner tt
	$(PYTHON) -m ullfracn.lockplot $(LOOPDIR) doc/plots/lock_tt$(if $(NF),_nf$(NF)).png settle

# the whole transistor deck for 2.5 us at tt, over an hour
loop-whole: setup netlists model
	signoff sim signoff/ullfracn.toml loop_whole --corner tt
	$(PYTHON) -m ullfracn.lockplot $(BUILD)/signoff/ullfracn.sim.loop_whole/spec/loop_whole/tt doc/plots/lock_whole_tt.png loop

drift: setup netlists
	signoff sim signoff/ullfracn.toml drift --corner tt

plots: setup
	signoff sim signoff/ullfracn.toml ring --corner tt,ss,ff -j 1
	$(PYTHON) -m ullfracn.ring_bench --plot

signoff: setup netlists model
	signoff run signoff/ullfracn.toml

clean:
	rm -rf $(BUILD)
