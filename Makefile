# ==========================================================================
# Makefile : netlists, model, tests and sign-off of ullfracn
# ==========================================================================

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
export PYTHONPATH := $(CURDIR)/python
export PDK_ROOT   ?= /opt/pdk
export FLOW_HOME  ?= /opt/orfs/flow
BUILD   := build
JOBS    ?= 4
NF      ?=
LOOPDIR := $(BUILD)/signoff/ullfracn.sim.loop/spec/loop/tt

.PHONY: all setup netlists model layout extracted layout-plot test loop loop-whole logic flow flow-clean model-run cold-start relock-logic agreement pump-scaling spur-compare drift plots noise-plot crossings signoff clean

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

# the drawn pump, written by KLayout's Python
layout:
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/cp.py $(BUILD)/layout/cp.gds

# the drawn pump extracted by Magic through signoff, with its parallel
# fingers merged for the PLL's benches
extracted: layout
	signoff extract signoff/pump.toml cp
	$(PYTHON) -m ullfracn.netmerge $(BUILD)/extracted/cp.spice $(BUILD)/extracted/cp_merged.spice

# picture of the drawn pump
layout-plot: layout
	$(PYTHON_EXE) doc/plots/cp_layout.py $(BUILD)/layout/cp.gds doc/plots/cp_layout.png

# ---------------------------------------------------------------- checks
test: setup
	$(PYTHON) -m pytest -q tests

# NF=12.37 runs the loop at another word; its plot is named after the word
loop: setup netlists model extracted
	env $(if $(NF),NF=$(NF)) signoff sim signoff/ullfracn.toml loop --corner tt
	$(PYTHON) -m ullfracn.lockplot $(LOOPDIR) doc/plots/lock_tt$(if $(NF),_nf$(NF)).png settle

# the whole transistor deck for 2.5 us at tt, over an hour
loop-whole: setup netlists model extracted
	signoff sim signoff/ullfracn.toml loop_whole --corner tt
	$(PYTHON) -m ullfracn.lockplot $(BUILD)/signoff/ullfracn.sim.loop_whole/spec/loop_whole/tt doc/plots/lock_whole_tt.png loop

logic: setup
	signoff sim signoff/ullfracn.toml logic --corner tt

# the logic placed and routed by ORFS at its slow and fast corners, and its
# figures, in build/flow_bench
flow: setup
	$(PYTHON) -m ullfracn.flow_bench

flow-clean:
	rm -rf $(BUILD)/flow_bench

# one sixteenth word in the model and the settling run, about 20 minutes
spur-compare: setup netlists model extracted
	signoff sim signoff/ullfracn.toml spur_compare --corner tt
	$(PYTHON) -m ullfracn.model --table $(BUILD)/signoff/ullfracn.sim.spur_compare/spec/spur_compare/tt

drift: setup netlists
	signoff sim signoff/ullfracn.toml drift --corner tt

plots: setup
	signoff sim signoff/ullfracn.toml ring --corner tt,ss,ff -j 1
	$(PYTHON) -m ullfracn.ring_bench --plot

# the model bench at tt
model-run: setup netlists model extracted
	signoff sim signoff/ullfracn.toml model --corner tt --samples 0

# the model from reset with the whole logic at N.F 12.37 and 23.99, at tt, outside
# CI. The model bench's run supplies the corner's header and netlist; its own
# rows are judged by CI, so its exit code is not taken here, and cold_start
# fails when the header or netlist is missing.
COLDBASE := $(BUILD)/signoff/cold_base
cold-start: setup netlists model extracted
	-signoff sim signoff/ullfracn.toml model --corner tt --samples 0 --out $(COLDBASE)
	$(PYTHON) -m ullfracn.cold_start --header $(COLDBASE)/spec/model/tt/header.spice \
		--netlist $(COLDBASE)/spec/model/tt/cells.spice --folder $(BUILD)/cold_start

# the cold start at N.F 18.3, then LOADs of the locked band's words at 0.7 and
# 1.0 V, each to relock in that band, at tt, outside CI. The header and netlist
# come from the pfdcp bench, which holds the same cells and runs two ngspice
# processes at a time where the model bench runs four; its exit code is not
# taken, for the reason given above.
RELOCKBASE := $(BUILD)/signoff/relock_base
relock-logic: setup netlists model extracted
	-signoff sim signoff/ullfracn.toml pfdcp --corner tt --samples 0 --out $(RELOCKBASE)
	$(PYTHON) -m ullfracn.relock_logic --header $(RELOCKBASE)/spec/pfdcp/tt/header.spice \
		--netlist $(RELOCKBASE)/spec/pfdcp/tt/cells.spice --folder $(BUILD)/relock_logic

# the model comparison alone, from a saved loop bench run: make agreement RUN=FOLDER
agreement: setup
	$(PYTHON) -m ullfracn.agreement $(RUN)

# block figures at pump codes 0 and 31 against those scaled from code 16
pump-scaling: setup netlists extracted
	signoff sim signoff/ullfracn.toml pump_scaling --corner tt --samples 0

# the model bench at tt and its phase noise by source
noise-plot: setup netlists model extracted
	signoff sim signoff/ullfracn.toml model --corner tt --samples 0
	$(PYTHON) -m ullfracn.budget --plot $(BUILD)/signoff/ullfracn.sim.model/spec/model/tt doc/plots/phase_noise_tt.png

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup
	$(PYTHON) -m ullfracn.crossings --jobs $(JOBS)

signoff: setup netlists model extracted
	signoff run signoff/ullfracn.toml
	signoff run signoff/pump.toml

clean:
	rm -rf $(BUILD)
