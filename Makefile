# Lepvo make targets

SHELL := /bin/bash
CONFIG := signoff/lepvo.toml
VIN ?= 0.55
PYTHON ?= python3
SIGNOFF ?= signoff
# the Python that draws the layout: it needs KLayout's module (pydeps installs it where missing)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: typ corners block test check cases pydeps layout layout-png pex model yield compare datasheet

# install the Python packages that the measurement and its tests import, where missing
pydeps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	@$(KLAYOUT_PY) -c "import klayout.db" 2>/dev/null || $(KLAYOUT_PY) -m pip install -q --disable-pip-version-check klayout

# run the pump once at typical, with the extracted core, and print its figures
typ: pydeps layout
	$(SIGNOFF) sim $(CONFIG) pump --corner tt --at vdd=0.6 --samples 0

# run the pump at every corner, then the mismatch seeds at slow and cold
corners: pydeps layout
	$(SIGNOFF) sim $(CONFIG) pump --corner tt,slow_cold,fast_hot --at vdd=$(VIN) --samples 0 --out build/corners/nominal
	$(SIGNOFF) sim $(CONFIG) pump --corner slow_cold --at vdd=$(VIN) --samples 10 --out build/corners/seeds

# run one block bench (clock, stage or output) at one corner on the schematic:
# make block BENCH=stage CORNER=slow_cold VIN=0.55
BENCH ?= stage
CORNER ?= tt
block: pydeps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --at vdd=$(VIN) --samples 0 --schematic --out build/blocks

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

model yield compare datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
