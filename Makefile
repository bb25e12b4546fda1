# IKAT build and checks

PDK_ROOT ?= /opt/pdk
PYTHON := .venv/bin/python
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists layout rules picture extracted test check whole logic flow ctrl-picture datasheet model deadref review trim-mismatch io-trim-mismatch points margins clean

all: netlists

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q numpy scipy pytest

# Generated netlists
netlists:
	python3 scripts/gen_divider.py
	python3 scripts/gen_bgcore.py

# Drawn core, its own LU.b and wide-metal checks, and its picture
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/ikat_core.py

rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py build/layout/ikat_core.gds

picture: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ikat_core.gds doc/core_layout.png

# Own extracted netlist of the drawn core, with the schematic's selft
# Magic's extraction runs on a copy of the core's configuration without the own netlist, which it makes.
extracted: layout
	sed -e '/^# Own extraction/,/^extracted = /d' signoff/ikat_core.toml > build/layout/ikat_core_magic.toml
	! grep -q '^extracted' build/layout/ikat_core_magic.toml
	signoff extract build/layout/ikat_core_magic.toml ikat_bgcore
	python3 layout/extracted.py ikat_bgcore

# Tests of the measurement and layout-rule code
test: venv netlists
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

# Whole sign-off, as CI runs it
check: test layout rules extracted
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config $(SIGNOFF_FLAGS) || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

# Whole circuit at typical and 27 C: trip, hysteresis and current
whole: venv netlists extracted
	signoff sim signoff/ikat.toml whole --corner tt --at temp=27 --samples 0
	signoff sim signoff/ikat.toml current --corner tt --samples 0

# Trip model and its agreement with the whole monitor at typical
model: venv netlists extracted
	signoff sim signoff/ikat.toml model --corner tt --samples 0

# ikat_ctrl: its Icarus testbench, and the stock OpenROAD flow into build/flow
logic: venv
	$(PYTHON) -m ikat.logic

flow: venv
	$(PYTHON) -m ikat.flow

ctrl-picture: flow
	$(KLAYOUT_PYTHON) flow/plot.py build/flow/results/ihp-sg13g2/ikat_ctrl/base/6_final.gds doc/ctrl_layout.png

# Datasheet plots and electrical table from the last `make check`; SOURCE names that run
datasheet: venv
	@test -n "$(SOURCE)" || { echo "make datasheet: give SOURCE, the run that made build/signoff"; exit 1; }
	$(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) scripts/plots.py build/signoff/ikat --source "$(SOURCE)"
	$(PYTHON) scripts/datasheet_table.py --source "$(SOURCE)"

# Runs outside CI: a dead reference held in reset, and the review's corner runs
deadref: venv netlists extracted
	scripts/deadref.sh

review: venv netlists extracted
	$(PYTHON) scripts/review_runs.py

# Loop and start-up benches at tt, ff, ss, fs and sf and at -40, 27 and 125 C, into doc/loop_points.md
points: venv netlists extracted
	python3 scripts/gen_points.py
	$(PYTHON) scripts/points_table.py

# Saturation margins at the fifteen points, into doc/saturation_margins.md
margins: venv netlists extracted
	python3 scripts/gen_points.py
	-signoff sim build/points/ikat_points.toml margins --corner tt,ff,ss,fs,sf --at temp=-40,27,125 --samples 0 -j 2 --out build/margins
	$(PYTHON) scripts/margins_table.py build/margins doc/saturation_margins.md

# Thirty mismatch samples of the trim at fast_hot and slow_cold, some CPU-hours
trim-mismatch: venv netlists extracted
	$(PYTHON) scripts/trim_mismatch.py

io-trim-mismatch: venv netlists extracted
	$(PYTHON) scripts/trim_mismatch.py --io

clean:
	rm -rf build
