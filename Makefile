# bucosc build, simulation and tests

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps gmid size layout logic rules sim netlists check signoff table times plots pncheck mismatch crossings range flow model qsweep clean

all: deps gmid size layout logic model

# oscillator core GDS from the kit's PCells (KLayout's Python)
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/osc_core.py

# osc_ctrl for the transistor benches, its clock-pin cells in transistors in both views
# A netlist wholly in transistors took a start-up run from 6.5 to 22.4 minutes. The RTL in d_cosim
# cuts every analog step at each clk edge, so benches that never read ready take the load view.
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic: build/logic/osc_ctrl.spice build/logic/osc_ctrl_load.spice

build/logic/osc_ctrl.vvp: rtl/osc_ctrl.sv
	mkdir -p build/logic
	printf '`timescale 1ns/1ps\n' > build/logic/timescale.v
	iverilog -g2012 -s osc_ctrl -o $@ build/logic/timescale.v rtl/osc_ctrl.sv \
		$(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v 2> build/logic/iverilog.log \
		|| { cat build/logic/iverilog.log; exit 1; }

build/logic/osc_ctrl_netlist.v: rtl/osc_ctrl.sv rtl/synthesis.py
	$(PYTHON) rtl/synthesis.py --out build/logic

build/logic/osc_ctrl.spice: build/logic/osc_ctrl_netlist.v build/logic/osc_ctrl.vvp rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< --out $@ --cosim build/logic/osc_ctrl.vvp --cells $(STDCELL_SPICE)

build/logic/osc_ctrl_load.spice: build/logic/osc_ctrl_netlist.v rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< --out $@ --load --cells $(STDCELL_SPICE)

# envelope model, compiled by OpenVAF (the model bench compiles its own copy in its run folder)
model: build/model/bucosc_env.osdi

build/model/bucosc_env.osdi: model/bucosc_env.va
	mkdir -p build/model
	openvaf model/bucosc_env.va -o $@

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

# The start-up run prints nothing until it ends, so say what it is first
sim: size layout logic
	@echo "sim: start-up bench (benches/startup.sp) at tt, the whole IP with the drawn core extracted, 360 ns from enable"
	@echo "sim: it took 2 min 40 s on one core of this machine; the figures follow when it ends"
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner tt --samples 0

netlists:
	$(PYTHON) circuits/csrc_units.py

check: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

table:
	$(PYTHON) doc/results_table.py build/signoff/bucosc/spec/values.csv --date "$$(date -u +%F)"

# Processor time of each bench and fault of the last sign-off run, named by RUN
RUN ?= signoff run signoff/bucosc.toml
times:
	$(PYTHON) doc/run_times.py build/signoff/bucosc --run "$(RUN)"

plots: deps
	$(PYTHON) doc/plots.py --run build/signoff/bucosc/spec

# LU.b and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/layout/osc_core.gds --top osc_core

# Long records outside CI, written into doc/design_notes.rst by hand
JOBS ?= 4
CROSSINGS := ff_1v08_hot,ss_1v08_hot,ff_1v32_cold,tt_1v08_cold,tt_1v32_cold,tt_1v08_hot,tt_1v32_hot,ff_wcs,ss_bcs

mismatch: size layout logic
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner tt --samples 50 --at iref=10u -j $(JOBS) --out build/mismatch/tt | tee build/mismatch_tt.log
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner slow_cold --samples 20 --at iref=10u -j $(JOBS) --out build/mismatch/slow_cold | tee build/mismatch_slow_cold.log
	$(SIGNOFF) sim signoff/bucosc.toml startup --corner fast_hot --samples 20 --at iref=10u -j $(JOBS) --out build/mismatch/fast_hot | tee build/mismatch_fast_hot.log

# The cases that bound the operating range, at the crossings of low supply and heat and of high supply and cold
CROSSING_ENDS := ss_1v08_hot,ff_1v32_cold

# A missed row makes signoff exit non-zero, so every part runs before the target fails.
# The Q 10 start-up runs at iref 10 uA alone: it starts with the wake delay over, and iref reaches
# nothing else (the 8 and 12 uA runs of the earlier record gave the same figures to the printed digit).
crossings: size layout logic
	mkdir -p build
	status=0; \
	$(SIGNOFF) sim design/crossings.toml startup --corner $(CROSSINGS) --samples 0 --at iref=10u -j $(JOBS) --out build/crossings | tee build/crossings.log || status=1; \
	$(SIGNOFF) sim design/crossings.toml slicer --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings_slicer | tee -a build/crossings.log || status=1; \
	$(SIGNOFF) sim design/crossings.toml startup_q6 --corner $(CROSSING_ENDS) --samples 0 --at iref=8u,12u -j $(JOBS) --out build/crossings_q6 | tee -a build/crossings.log || status=1; \
	$(SIGNOFF) sim design/crossings.toml startup_q15 --corner $(CROSSING_ENDS) --samples 0 --at iref=12u -j $(JOBS) --out build/crossings_q15 | tee -a build/crossings.log || status=1; \
	exit $$status

pncheck:
	$(PYTHON) benches/pncheck.py --out build/pncheck | tee build/pncheck.log

# osc_ctrl through the kit's stock flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py --out build/flow

# Envelope model over coil Q and iref at each corner, parameters from the block benches there
QSWEEP_CORNERS := tt slow_cold fast_hot

# A corner that fails is logged and the others still run.
qsweep: model layout logic
	mkdir -p build/qsweep
	status=0; for corner in $(QSWEEP_CORNERS); do \
		$(SIGNOFF) sim signoff/bucosc.toml model --corner $$corner --out build/qsweep/$$corner | tee build/qsweep/$$corner.log || status=1; \
		$(PYTHON) benches/model.py --qsweep build/qsweep/$$corner/spec/model/$$corner --out build/qsweep/$$corner/sweep | tee -a build/qsweep/$$corner.log || status=1; \
	done; exit $$status

# Whole operating range: start-up with coils of Q 6 and Q 15 and iref at both ends of its tolerance at each
# corner, then wake and restart with both coils at the iref end whose start-up settled later there.
# The record goes into doc/design_notes.rst beside the envelope model's sweep.
comma := ,
empty :=
space := $(empty) $(empty)
RANGE_CORNERS := $(QSWEEP_CORNERS)
RANGE_RCOIL := 17.26,7.2

# signoff exits non-zero on a missed row too, so the table writer alone tells a run that failed.
range: size layout logic model
	mkdir -p build/range
	@echo "range: startup_q6 and startup_q15 with iref at 8 and 12 uA at $(RANGE_CORNERS), 12 runs with -j $(JOBS)"
	-$(SIGNOFF) sim signoff/bucosc.toml startup_q6 startup_q15 --corner $(subst $(space),$(comma),$(RANGE_CORNERS)) \
		--samples 0 --at iref=8u,12u -j $(JOBS) --out build/range/startup | tee build/range/startup.log
	for corner in $(RANGE_CORNERS); do \
		irefs=$$($(PYTHON) doc/range_table.py worse-iref build/range $$corner) || irefs=8u,12u; \
		echo "range: wake and restart at $$corner with coils of Q 6 and Q 15 (rcoil $(RANGE_RCOIL)), iref $$irefs"; \
		$(SIGNOFF) sim signoff/bucosc.toml wake restart --corner $$corner --samples 0 --at rcoil=$(RANGE_RCOIL) \
			--at iref=$$irefs -j $(JOBS) --out build/range/$$corner | tee build/range/$$corner.log || true; \
	done
	@echo "range: envelope model over coil Q and iref (make qsweep)"
	-$(MAKE) --no-print-directory qsweep
	$(PYTHON) doc/range_table.py table build/range --model $(RANGE_CORNERS:%=build/qsweep/%/sweep/qsweep.csv) \
		--out build/range/range.rst --notes doc/design_notes.rst \
		--run "make range on $$(git describe --always --dirty)" --date "$$(date -u +%F)"

clean:
	rm -rf build
