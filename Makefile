# Lepvo make targets

SHELL := /bin/bash
CONFIG := signoff/lepvo.toml
VIN ?= 0.55
PYTHON ?= python3
SIGNOFF ?= signoff
# the Python that draws the layout: it needs KLayout's module (pydeps installs it where missing)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: typ corners block crossings test check cases pydeps layout layout-png pex model yield compare budget datasheet \
	datasheet-run datasheet-check

# install the Python packages that the measurement and its tests import, where missing
pydeps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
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

# VIEW_RUNS(bench, first view, second view, figure pattern): run a command bench at tt, 0.6 V on the core's
# extracted layout and on its schematic into build/BENCH/VIEW, keep a run record, then print its figures
VIEW_RUNS = @mkdir -p build/$(1); set -e -o pipefail; record=build/$(1)/$(1).run; command="make $(1)"; \
	$(RUN_RECORD); for view in $(2) $(3); do \
		flag=$$([ $$view = schematic ] && echo --schematic || true); \
		echo "== $(1), $$view core"; \
		$(SIGNOFF) sim $(CONFIG) $(1) --corner tt --at vdd=0.6 --samples 0 $$flag --out build/$(1)/$$view \
			2>&1 | tee build/$(1)/$$view.log; \
	done; \
	for view in $(2) $(3); do \
		echo "== $(1) at tt, 0.6 V, 5 uA, $$view core (build/$(1)/$$view)"; \
		grep -E '$(4)' build/$(1)/$$view/spec/$(1)/*/command.log; \
	done; status=0; $(RUN_END)

# the pump with the PMOS output switch and with an NMOS diode in its place, at typical, on the core's
# schematic and on its extracted layout; each prints both pumps' loss against (N+1) Vin
compare: pydeps layout
	$(call VIEW_RUNS,compare,schematic,extracted,^ *(pmos|nmos|loss)_[a-z_]+ = )

# where the input charge goes at typical, 0.6 V and 5 uA: each block's mean current on its own supply branch,
# the core's supply devices by group, the transfer switches' forward and returned charge, the final clock
# stages' crowbar and each clock's charge beyond the load's share; on the extracted core, then on its schematic
budget: pydeps layout
	$(call VIEW_RUNS,budget,extracted,schematic,^ *[a-z0-9_]+ = )

# the model against the transistor pump at every corner, 0.6 V and 5 uA: block benches give its
# parameters, and the whole pump runs beside it with the extracted core (bench model)
model: pydeps layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot --at vdd=0.6 --samples 0 -j 3 --out build/model

# the model's mismatch Monte Carlo at every corner (10,000 draws, fixed seed): make yield VIN=0.5
yield: VIN := 0.5
yield: pydeps layout
	$(SIGNOFF) sim $(CONFIG) yield --corner tt,slow_cold,fast_hot --at vdd=$(VIN) --samples 0 -j 3 --out build/yield

# Datasheet runs: each writes build/datasheet/NAME.run with its command, the commit and whether the
# tree was dirty, moved into place only when the run has ended, so an interrupted run leaves none.
RUN_RECORD = printf 'command = %s\ncommit = %s\ntree = %s\nstarted = %s\n' "$$command" "$$(git rev-parse --short HEAD)" \
	"$$(test -z "$$(git status --porcelain)" && echo clean || echo dirty)" "$$(date -u +%FT%TZ)" > "$$record.part"
RUN_END = printf 'exit = %s\nfinished = %s\n' "$$status" "$$(date -u +%FT%TZ)" >> "$$record.part" && mv "$$record.part" "$$record"

# the whole pump's sign-off run that the datasheet reads (minutes; DATASHEET_JOBS cores, two by default)
DATASHEET_JOBS ?= 2
datasheet-run: pydeps
	@test -f build/gds/lepvo_core.gds || { echo "make $@: build/gds/lepvo_core.gds is missing: run make layout" >&2; exit 1; }
	@mkdir -p build/datasheet; set -o pipefail; record=build/datasheet/signoff.run; \
	command="$(SIGNOFF) run $(CONFIG) -j $(DATASHEET_JOBS)"; $(RUN_RECORD); \
	status=0; $$command 2>&1 | tee build/datasheet/signoff.log || status=$$?; $(RUN_END); exit $$status

# The load and supply sweeps: tt, extracted core, two runs at a time. signoff sim exits 1 where a
# point misses a row, which off the rows' own conditions is expected, so only other exits fail here;
# the generator then checks that every point printed its figures.
DATASHEET_LOADS := 1u,2.5u,5u,7.5u,10u
DATASHEET_SUPPLIES := 0.5,0.55,0.6,0.65,0.7,0.75
PUMP_INPUTS := $(wildcard cells/*.spice) benches/pump.sp lepvo/measure.py lepvo/rawfile.py $(CONFIG) signoff/lepvo.limits.toml \
	build/gds/lepvo_core.gds
SWEEP = mkdir -p build/datasheet; record=$@; $(RUN_RECORD); \
	status=0; $$command > $(@:.run=.log) 2>&1 || status=$$?; \
	if [ $$status -gt 1 ]; then echo "$$command: exit $$status, see $(@:.run=.log)" >&2; rm -f "$$record.part"; exit 1; fi; \
	$(RUN_END)

build/datasheet/load.run: $(PUMP_INPUTS)
	@command="$(SIGNOFF) sim $(CONFIG) pump --corner tt --at vdd=0.6 --at iload=$(DATASHEET_LOADS) --samples 0 -j 2 \
	--out build/datasheet/load"; echo "$$command"; $(SWEEP)

build/datasheet/supply.run: $(PUMP_INPUTS)
	@command="$(SIGNOFF) sim $(CONFIG) pump --corner tt --at vdd=$(DATASHEET_SUPPLIES) --at iload=5u --samples 0 -j 2 \
	--out build/datasheet/supply"; echo "$$command"; $(SWEEP)

# the sign-off run, the core's drawing and the layout picture must be there before the sweeps start
datasheet-check: pydeps
	KLAYOUT_PY=$(KLAYOUT_PY) $(PYTHON) -m lepvo.datasheet --check

# doc/datasheet.md and its plots, from the sign-off run and the sweeps
datasheet: pydeps datasheet-check build/datasheet/load.run build/datasheet/supply.run
	$(PYTHON) -m lepvo.plots
	KLAYOUT_PY=$(KLAYOUT_PY) $(PYTHON) -m lepvo.datasheet
