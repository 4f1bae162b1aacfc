# bucosc build, simulation and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid size sim netlists check signoff table plots clean

all: gmid size

gmid: build/gmid/tt_nmos.csv

build/gmid/tt_nmos.csv: design/gmid.py
	$(PYTHON) design/gmid.py --out build/gmid

size: gmid
	$(PYTHON) design/size.py --tables build/gmid > build/size.txt
	cat build/size.txt

sim: size
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner tt --samples 0

netlists:
	$(PYTHON) circuits/csrc_units.py

check:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

table:
	$(PYTHON) doc/results_table.py build/signoff/bucosc/spec/values.csv --date "$$(date -u +%F)"

plots:
	$(PYTHON) doc/plots.py --run build/signoff/bucosc/spec

clean:
	rm -rf build
