# ----------------------------------------------------------------------
# Makefile   Set-up, benches, tests and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/gendramclock.toml
SIMRUNS := build/signoff/gendramclock.sim

.PHONY: setup loop vco tspc test plots signoff pending

build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

setup: build/.setup

# Typical-corner transistor loop, figures printed
loop: build/.setup
	signoff sim $(CONFIG) loop --corner typical

# Oscillator tuning at the typical corner
vco: build/.setup
	signoff sim $(CONFIG) vco --corner typical

# TSPC divider from every starting state at the typical corner
tspc: build/.setup
	signoff sim $(CONFIG) tspc --corner typical

test: build/.setup
	$(PYTHON) -m pytest -q tests

# Tuning curves and lock transient from the last vco and loop runs
plots: build/.setup
	$(PYTHON) -m gendramclock.plots $(SIMRUNS).vco/spec/vco/typical/tuning.csv \
	    $(SIMRUNS).loop/spec/loop/typical doc

signoff: build/.setup
	signoff run $(CONFIG)
	cat signoff/pending

pending:
	cat signoff/pending
