# =============================================================================
# Makefile    Cuyo-Split build, conversion run and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cuyo.toml

export TMPDIR ?= /tmp

.PHONY: all setup build cdac convert test signoff lock clean crossings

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

# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------

CROSSINGS        := fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := comp_offset cdac_linearity sampler_tracking comp_noise adc_dc \
    $(if $(wildcard benches/comp_decision.sp),$(shell grep -qE '^deck *= *"benches/comp_decision.sp"' $(CONFIG) && echo comp_decision))
CROSSING_LOGS    := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))

crossings: setup cosim
	rm -rf build/crossings build/crossings.md
	$(MAKE) -j3 $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings_table.py build/crossings build/crossings.md \
	    --config crossings/crossings.toml --corners $(CROSSINGS) --benches $(CROSSING_BENCHES)

# signoff sim names its folder after the configuration and bench alone, so
# every run gets its own --out. A missed row ends sim with exit 1, and the
# table script judges the log instead. Mismatch takes 2 samples at least.
build/crossings/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim crossings/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 \
	    $(if $(filter comp_offset,$(notdir $*)),--samples 2) --out build/crossings/$* > $@.part 2>&1 || true
	mv $@.part $@
