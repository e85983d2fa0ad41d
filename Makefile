# =============================================================================
# Makefile    Cuyo-Split build, conversion run and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cuyo.toml

export TMPDIR ?= /tmp

.PHONY: all setup build cdac convert test signoff lock clean

all: build

# -----------------------------------------------------------------------------
# Set-up and build
# -----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	$(PYTHON) -m pip install --quiet -e .

build: setup cosim cells

cdac:
	$(PYTHON) scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py --bridge unit

include rtl/rtl.mk

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

convert: build
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner typical

test: build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

signoff: build
	$(SIGNOFF) run $(CONFIG)

# the project keeps an equal copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
