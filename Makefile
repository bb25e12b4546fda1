# IKAT build and checks

PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists test check whole clean

all: netlists

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q numpy scipy pytest

# Generated netlists and the strings typed into hand-written ones
netlists:
	python3 scripts/gen_divider.py
	python3 scripts/gen_bgcore.py
	python3 scripts/gen_strings.py

# Tests of the measurement code
test: venv netlists
	$(PYTHON) -m pytest -q tests

# Whole sign-off, as CI runs it
check: test
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config $(SIGNOFF_FLAGS) || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

# Whole circuit at typical: trip, hysteresis and current
whole: venv netlists
	signoff sim signoff/ikat.toml whole --corner tt --samples 0
	signoff sim signoff/ikat.toml current --corner tt --samples 0

clean:
	rm -rf build
