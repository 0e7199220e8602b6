SHELL := bash
.SHELLFLAGS := -euo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/runs
LAYOUT := build/layout
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_hot ff_hot_lowv ss_cold_rlow
JOBS ?= 4

.PHONY: setup run test unit signoff pending layout merged plots curves sweep decimator flow review switches amplifiers adder logic noise crossings mismatch lock clean

setup:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "magic is missing" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing" >&2; exit 1; }
	@command -v openroad >/dev/null || { echo "openroad is missing" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "no sky130A under PDK_ROOT" >&2; exit 1; }

# whole modulator at tt, fast mode, half-scale input
run: setup
	RUNDIR=$(RUNS) tools/spicerun tt benches/modulator.sp eco=0 din=0.5
	$(PYTHON) benches/modulator_post.py $(RUNS)/modulator/tt_eco0_din0.5

test: setup layout merged unit signoff pending

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# drawn first-integrator core, each cell from its magic script
layout: $(LAYOUT)/int1.gds

$(LAYOUT)/ota1.gds: layout/ota1.tcl cells/ota1.spice
$(LAYOUT)/sc1.gds: layout/sc1.tcl cells/sc1.spice
$(LAYOUT)/int1.gds: layout/int1.tcl top/int1.spice $(LAYOUT)/ota1.gds $(LAYOUT)/sc1.gds

$(LAYOUT)/%.gds:
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -n 20 $*.log >&2; exit 1; }
	test -s $@

# Magic's flat netlists of the drawn cells, and a copy of each with its fingers merged
# (m and the mismatch factor mult = N), which waltz.toml simulates under its extracted key
MERGED := build/merged
DRAWN := ota1 sc1 int1
merged: $(foreach c,$(DRAWN),$(MERGED)/$(c).spice)

$(MERGED)/%.spice: $(LAYOUT)/int1.gds tools/merge_fingers.py
	signoff extract signoff/int1.toml $*
	mkdir -p $(MERGED)
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# picture of the drawn core for the README
plots: $(LAYOUT)/int1.gds curves
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/int1.gds doc/int1_layout.png

# the datasheet's curves, from the model runs and a whole-modulator run of the last signoff run
SPEC := $(CURDIR)/build/signoff/waltz/spec
CURVE_CORNER ?= ff_hot
curves: sweep
	$(PYTHON) tools/datasheet_plots.py spectrum doc/spectrum.png \
	  $(SPEC)/model_sndr/$(CURVE_CORNER)_eco_0/bits_1.txt $(SPEC)/model_sndr/$(CURVE_CORNER)_eco_1/bits_1.txt --bin 37 --osr 256
	$(PYTHON) tools/datasheet_plots.py amplitude doc/sndr_amplitude.png $(RUNS)/sweep.csv
	$(PYTHON) tools/datasheet_plots.py wakeup doc/wakeup.png $(SPEC)/modulator/$(CURVE_CORNER)_din_0.5_eco_0/modulator.dat

# SNDR against amplitude and overload recovery on the model, with one corner's parameters from the last signoff run
sweep:
	mkdir -p $(RUNS)
	$(PYTHON) tools/sndr_sweep.py $(SPEC)/model_sndr/$(CURVE_CORNER)_eco_0/model.params \
	  $(SPEC)/model_sndr/$(CURVE_CORNER)_eco_1/model.params $(RUNS)/sweep.csv | tee $(RUNS)/sweep.txt

# decimator bench and flow outside signoff
decimator:
	benches/decimator_sim build/decimator

flow:
	benches/decimator_flow build/flow

# design-review benches at the signoff corners and the crossings
review: switches amplifiers adder logic

switches:
	for corner in $(CORNERS) $(CROSSINGS); do echo "== $$corner"; RUNDIR=$(RUNS) tools/spicerun $$corner benches/switch_ron.sp; done

amplifiers:
	for corner in $(CORNERS) $(CROSSINGS); do echo "== $$corner"; RUNDIR=$(RUNS) tools/spicerun $$corner benches/ota_dc.sp; done

adder:
	RUNDIR=$(RUNS) tools/spicerun tt benches/adder_weights.sp

logic:
	for corner in $(CORNERS) ss_hot; do echo "== $$corner"; RUNDIR=$(RUNS) tools/spicerun $$corner benches/logic_check.sp tclk_ns=195.3125; done

# each device's share of ota1's in-band noise across Cs1, schematic
noise:
	for corner in tt ff_hot; do for eco in 0 1; do $(PYTHON) tools/noise_budget.py $$corner $$eco $(RUNS)/noise_budget; done; done | tee $(RUNS)/noise_budget.txt

# crossings of supply, temperature and passives, and device mismatch with fixed seeds
crossings:
	RUNDIR=$(RUNS) tools/crossings $(JOBS)

mismatch:
	RUNDIR=$(RUNS) tools/mismatch $(JOBS)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
