# Lepvo make targets

SHELL := /bin/bash
CONFIG := signoff/lepvo.toml
VIN ?= 0.55
PYTHON ?= python3
SIGNOFF ?= signoff
# the Python that draws the layout: it needs KLayout's module (pydeps installs it where missing)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: typ corners block crossings test check cases pydeps layout layout-png pex model yield compare datasheet

# install the Python packages that the measurement and its tests import, where missing
pydeps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	@$(KLAYOUT_PY) -c "import klayout.db" 2>/dev/null || $(KLAYOUT_PY) -m pip install -q --disable-pip-version-check klayout

# run the pump once at typical, with the extracted core, and print its figures
typ: pydeps layout
	$(SIGNOFF) sim $(CONFIG) pump --corner tt --at vdd=0.6 --samples 0

# run the pump at every corner, then the mismatch seeds at slow and cold; signoff sim exits 1 where a
# row is missed, so both runs are made and the target fails if either missed a row
corners: pydeps layout
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) pump --corner tt,slow_cold,fast_hot --at vdd=$(VIN) --samples 0 --out build/corners/nominal || status=1; \
	$(SIGNOFF) sim $(CONFIG) pump --corner slow_cold --at vdd=$(VIN) --samples 10 -j 4 --out build/corners/seeds || status=1; \
	exit $$status

# run one block bench (clock, stage or output) at one corner on the schematic:
# make block BENCH=stage CORNER=slow_cold VIN=0.55
BENCH ?= stage
CORNER ?= tt
block: pydeps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --at vdd=$(VIN) --samples 0 --schematic --out build/blocks

# run each block bench (clock, stage, output) on the schematic at each crossing of the specification's
# ranges (signoff/crossings/lepvo_crossings.toml), two runs at a time, into build/crossings/; outside CI.
# The stage bench runs twice: on its typical clock timing, and (stage_drv) on the edge, dead time,
# kill advance and kill release that the clock bench printed at that crossing.
CROSSINGS_CONFIG := signoff/crossings/lepvo_crossings.toml
CROSSING_RUNS := slow_cold:0.55 fast_hot:0.75 fast_hot:0.55 ss_low_rc:0.55 ff_high_rc:0.75 sf_cold:0.55 fs_cold:0.55
CROSSING_SIM = $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --at vdd=$$2 --samples 0 --schematic -j 1
crossings: pydeps
	@mkdir -p build/crossings
	@for bench in clock stage output; do for run in $(CROSSING_RUNS); do \
		echo "$$bench $${run%%:*} $${run##*:}"; done; done | \
	xargs -P 2 -L 1 sh -c '$(CROSSING_SIM) --out build/crossings/$$0_$$1_$$2 > build/crossings/$$0_$$1_$$2.log 2>&1; \
		echo "$$0 $$1 vdd=$$2: exit $$?"'
	@for run in $(CROSSING_RUNS); do echo "stage $${run%%:*} $${run##*:}"; done | \
	xargs -P 2 -L 1 sh -c 'timing=$$(awk '"'"'$$2 == "=" { v[$$1] = $$3 } END { \
		e = (v["clk1_rise_ns"] + v["clk1_fall_ns"] + v["clk2_rise_ns"] + v["clk2_fall_ns"]) / 4 / 0.8; \
		d = v["nonoverlap10_12_ns"]; if (v["nonoverlap10_21_ns"] < d) d = v["nonoverlap10_21_ns"]; \
		d = d - 0.2 * e; if (d < 0) d = 0; \
		a = v["kill3_advance_ns"]; if (v["kill5_advance_ns"] < a) a = v["kill5_advance_ns"]; \
		printf "--at edge=%.3gn --at dead=%.3gn --at advance=%.3gn --at release3=%.3gn --at release5=%.3gn", \
			e, d, a, v["kill3_release_lead_ns"], v["kill5_release_lead_ns"] }'"'"' \
		build/crossings/clock_$$1_$$2/spec/clock/*/run.log); \
		$(CROSSING_SIM) $$timing --out build/crossings/stage_drv_$$1_$$2 > build/crossings/stage_drv_$$1_$$2.log 2>&1; \
		echo "stage $$1 vdd=$$2 $$timing: exit $$?"'

# test the measurement code
test: pydeps
	$(PYTHON) -m pytest

# regenerate the measurement test waveform
cases:
	$(PYTHON) tests/cases/make_cases.py

# the tests, then sign-off of every configuration; signoff exits 0 only for PASS or OPEN
check: test layout
	@mkdir -p build; set -e -o pipefail; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	done

# draw the core: build/gds/lepvo_core.gds from layout/lepvo_core.py (KLayout's Python module)
layout: pydeps
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/lepvo_core.py build/gds/lepvo_core.gds

# the layout's PNG in doc/
layout-png: layout
	$(KLAYOUT_PY) layout/lepvo_core.py doc/layout.png lepvo_core

# DRC, LVS and extraction of the core, and the extracted core's own bench at every corner
pex: layout pydeps
	$(SIGNOFF) run signoff/lepvo_core.toml

# the pump with the PMOS output switch and with an NMOS diode in its place, at typical, on the core's
# schematic and on its extracted layout; each prints both pumps' loss against (N+1) Vin
compare: pydeps layout
	@mkdir -p build/compare; set -e -o pipefail; for view in schematic extracted; do \
		flag=$$([ $$view = schematic ] && echo --schematic || true); \
		echo "== compare, $$view core"; \
		$(SIGNOFF) sim $(CONFIG) compare --corner tt --at vdd=0.6 --samples 0 $$flag --out build/compare/$$view \
			2>&1 | tee build/compare/$$view.log; \
	done; \
	for view in schematic extracted; do \
		echo "== compare at tt, 0.6 V, 5 uA, $$view core (build/compare/$$view)"; \
		grep -E '^ *(pmos|nmos|loss)_[a-z_]+ = ' build/compare/$$view/spec/compare/*/command.log; \
	done

# the model against the transistor pump at every corner, 0.6 V and 5 uA: block benches give its
# parameters, and the whole pump runs beside it with the extracted core (bench model)
model: pydeps layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot --at vdd=0.6 --samples 0 -j 3 --out build/model

# the model's mismatch Monte Carlo at every corner (10,000 draws, fixed seed): make yield VIN=0.5
yield: VIN := 0.5
yield: pydeps layout
	$(SIGNOFF) sim $(CONFIG) yield --corner tt,slow_cold,fast_hot --at vdd=$(VIN) --samples 0 -j 3 --out build/yield

datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
