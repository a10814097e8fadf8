# ==============================================================================
# Makefile   Views, tests and sign-off of wlreg
# ==============================================================================

export PDK        := ihp-sg13g2
export PDK_ROOT   ?= /opt/pdk
export PYTHONPATH := src

# Logs of the ngspice runs of the sizing and the unit tests, kept by the hash
# of their deck, so that a deck that the sizing has run is not run again.
# make clean empties it, as a new kit or ngspice must.
export LUMPLOADREG_RUNS := $(CURDIR)/build/runs

PYTHON3 ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all build layouts views netlists sizing transfer mc crossings test unit checks signoff clean

all: views signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Made anew when missing or older than pyproject.toml.  The stamp is written
# last, so an install that stops halfway is tried again on the next run.

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

# generated views, primitive tables and the sizing, build/ only
build: layouts
	$(PYTHON) -m lumploadreg.doc build/doc/primitives.rst
	$(PYTHON) -m lumploadreg.sizing build/doc/sizing.rst

layouts: $(VENV)/installed
	$(PYTHON) -m lumploadreg --gds build/gds --views build/views

# Committed SPICE and LEF views and doc/primitives.rst, from the device table
# and the cells alone.  The sizing study is left out, so a planted fault that
# moves the design off its rows still gets its netlists for the benches.
views: layouts
	$(PYTHON) -m lumploadreg.doc build/doc/primitives.rst
	cp build/views/*.spice build/views/*.lef views/
	cp build/doc/primitives.rst doc/

# Committed SPICE views alone, from the device table and the Regulator, with no
# GDS, LEF or sizing run.  Every netlist fault is built this way.
netlists: $(VENV)/installed
	$(PYTHON) -m lumploadreg --spice-only --views build/netlists
	cp build/netlists/*.spice views/

# committed doc/sizing.rst, the sizing study of the device table
sizing: $(VENV)/installed
	$(PYTHON) -m lumploadreg.sizing build/doc/sizing.rst
	cp build/doc/sizing.rst doc/

# committed doc/transfer.rst, VIN to every net of wlreg and of the sized core at 20 MHz
transfer: $(VENV)/installed
	$(PYTHON) -m lumploadreg.sizing.transfer report doc/transfer.rst

# 300 mismatch samples of dc at every corner and load, outside CI, and their report
mc: $(VENV)/installed
	$(SIGNOFF) sim signoff/wlreg.toml dc --schematic --samples 300
	$(PYTHON) -m lumploadreg.montecarlo build/signoff/wlreg.sim.dc/spec/values.csv doc/monte_carlo.rst

# Every bench once at each corner crossing, outside CI, and their table.  A
# row that misses at a crossing still gets its table, where it is set in bold;
# a run that fails leaves a crossing without figures, and the table refuses it.
CROSSING_BENCHES := dc iq dropout linestep startup vinramp vindip wlstep psrr loop
CROSSING_RUNS    := build/signoff/wlreg-crossings.sim.$(subst $(eval) ,+,$(CROSSING_BENCHES))
CROSSING_JOBS    ?= 2

crossings: $(VENV)/installed
	rm -rf $(CROSSING_RUNS)
	mkdir -p build
	$(PYTHON) -m lumploadreg.crossings corners signoff/crossings.toml > build/crossings.txt
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --schematic --samples 0 -j $(CROSSING_JOBS) \
	    --corner $$(cat build/crossings.txt) \
	    || echo "make crossings: signoff sim reports a missed row or a failed run"
	$(PYTHON) -m lumploadreg.crossings report signoff/crossings.toml $(CROSSING_RUNS)/spec/values.csv doc/crossings.rst

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# The unit tests read the views that build wrote, so one make run draws every
# cell once.  make test runs them after sign-off and points them at its runs,
# so a test that holds a bench's figure reads it there; make unit runs those
# benches itself.

test: checks signoff
	LUMPLOADREG_BUILD=$(CURDIR)/build LUMPLOADREG_SIGNOFF=$(CURDIR)/build/signoff/wlreg \
	    $(PYTHON) -m pytest -q -p no:cacheprovider

unit: build
	LUMPLOADREG_BUILD=$(CURDIR)/build $(PYTHON) -m pytest -q -p no:cacheprovider

# own layout rules and structure on every built GDS
checks: layouts
	$(PYTHON) -m lumploadreg.checks build/gds/*.gds

signoff: build
	$(SIGNOFF) run signoff/wlreg.toml
	$(SIGNOFF) run signoff/rom8x8.toml

clean:
	rm -rf build
