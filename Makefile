SHELL := bash
.SHELLFLAGS := -euo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/runs
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_hot ff_hot_lowv ss_cold_rlow

.PHONY: setup run test unit signoff pending review switches amplifiers adder logic lock clean

setup:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "no sky130A under PDK_ROOT" >&2; exit 1; }

# whole modulator at tt, fast mode, half-scale input
run: setup
	RUNDIR=$(RUNS) tools/spicerun tt benches/modulator.sp eco=0 din=0.5
	$(PYTHON) benches/modulator_post.py $(RUNS)/modulator/tt_eco0_din0.5

test: setup unit signoff pending

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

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

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
