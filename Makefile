#-------------------------------------------------------------------------------
# Makefile  Simulation, tests and sign-off of the YERDO receiver
#-------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot

.PHONY: deps layout sim test unit signoff sweep crossings clean

# python packages
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# drawn core, rebuilt from its script every time
layout:
	$(KLAYOUT_PYTHON) layout/core.py

# receiver PRBS at typical
sim: deps
	$(SIGNOFF) sim signoff/yerdo.toml prbs --corner tt --at ipp_ua=10

# unit tests, then every configuration
test: layout unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# design sweeps, outside CI
sweep: deps
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/yerdo.toml devices tia --corner $$corner; \
	done

# each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,ss_passives_fast,ff_passives_slow
crossings: deps
	$(SIGNOFF) sim crossings/crossings.toml tia ac stability headroom startup comparator \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings

clean:
	rm -rf build
