# bucosc build, simulation and tests

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps gmid size layout rules sim netlists check signoff table plots pncheck mismatch crossings clean

all: deps gmid size layout

# oscillator core GDS from the kit's PCells (KLayout's Python)
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/osc_core.py

# Python packages of the scripts and tests
# PIP_BREAK_SYSTEM_PACKAGES lets a Debian system Python take them too.
deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gmid: build/gmid/tt_nmos.csv

build/gmid/tt_nmos.csv: design/gmid.py | deps
	$(PYTHON) design/gmid.py --out build/gmid

size: gmid
	$(PYTHON) design/size.py --tables build/gmid > build/size.txt
	cat build/size.txt

sim: size
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner tt --samples 0

netlists:
	$(PYTHON) circuits/csrc_units.py

check: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

table:
	$(PYTHON) doc/results_table.py build/signoff/bucosc/spec/values.csv --date "$$(date -u +%F)"

plots: deps
	$(PYTHON) doc/plots.py --run build/signoff/bucosc/spec

# LU.b and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/layout/osc_core.gds --top osc_core

# Long records outside CI, written into doc/design_notes.rst by hand
JOBS ?= 4
CROSSINGS := ff_1v08_hot,ss_1v08_hot,ff_1v32_cold,tt_1v08_cold,tt_1v32_cold,tt_1v08_hot,tt_1v32_hot,ff_wcs,ss_bcs

mismatch: size layout
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner tt --samples 50 -j $(JOBS) --out build/mismatch/tt | tee build/mismatch_tt.log
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner slow_cold --samples 20 -j $(JOBS) --out build/mismatch/slow_cold | tee build/mismatch_slow_cold.log
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner fast_hot --samples 20 -j $(JOBS) --out build/mismatch/fast_hot | tee build/mismatch_fast_hot.log

crossings: size layout
	$(SIGNOFF) sim design/crossings.toml startup slicer --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.log

pncheck:
	$(PYTHON) benches/pncheck.py --out build/pncheck | tee build/pncheck.log

clean:
	rm -rf build
