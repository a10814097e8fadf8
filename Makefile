# ==============================================================================
# Makefile   Views, tests and sign-off of wlreg
# ==============================================================================

export PDK        := ihp-sg13g2
export PDK_ROOT   ?= /opt/pdk
export PYTHONPATH := src

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff

.PHONY: all build views test signoff clean

all: views signoff

# generated views, build/ only
build:
	$(PYTHON) -m lumploadreg --gds build/gds --views build/views

# committed SPICE and LEF views
views: build
	cp build/views/*.spice build/views/*.lef views/

signoff: build
	$(SIGNOFF) run signoff/wlreg.toml
	$(SIGNOFF) run signoff/rom8x8.toml

test: build
	$(PYTHON) -m pytest -q -p no:cacheprovider
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
