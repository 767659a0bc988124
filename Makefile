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
crossings: deps
	$(SIGNOFF) sim signoff/yerdo.toml ac tia headroom startup --corner fast_hot --at vdd=1.08
	$(SIGNOFF) sim signoff/yerdo.toml ac tia headroom startup --corner slow_cold --at vdd=1.32

clean:
	rm -rf build
