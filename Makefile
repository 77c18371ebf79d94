# ----------------------------------------------------------------------
# Makefile   Set-up, benches, tests and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/gendramclock.toml
SIMRUNS := build/signoff/gendramclock.sim

.PHONY: setup loop vco test plots phase-noise signoff pending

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

test: build/.setup
	$(PYTHON) -m pytest -q tests

# Tuning curves and lock transient from the last vco and loop runs
plots: build/.setup
	$(PYTHON) -m gendramclock.plots $(SIMRUNS).vco/spec/vco/typical/tuning.csv \
	    $(SIMRUNS).loop/spec/loop/typical doc

# Random jitter estimate at typical, and doc/phase_noise.png from that run
phase-noise: build/.setup
	JITTER_RUN="make phase-noise, commit $$(git rev-parse --short HEAD)" \
	    $(PYTHON) benches/jitter.py --typical build/jitter
	$(PYTHON) benches/jitter.py --plot build/jitter/jitter/jitter.json doc/phase_noise.png

signoff: build/.setup
	signoff run $(CONFIG)
	cat signoff/pending

pending:
	cat signoff/pending
