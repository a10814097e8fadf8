# ==============================================================================
# Makefile   Views, tests and sign-off of wlreg
# ==============================================================================

export PDK        := ihp-sg13g2
export PDK_ROOT   ?= /opt/pdk
export PYTHONPATH := src

PYTHON3 ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all build layouts views test unit checks signoff clean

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

# committed SPICE and LEF views, doc/primitives.rst and doc/sizing.rst
views: build
	cp build/views/*.spice build/views/*.lef views/
	cp build/doc/primitives.rst build/doc/sizing.rst doc/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# The unit tests read the views that build wrote, so one make run draws every
# cell once.

test: unit checks signoff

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
