# =============================================================================
# Makefile    Cuyo-Split build, conversion run and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cuyo.toml
CONFIGS := signoff/cuyo.toml signoff/cdac.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export TMPDIR ?= /tmp

.PHONY: all setup build cdac layout convert test signoff lock clean crossings power-blocks settling \
        memory fullscale

all: build

# -----------------------------------------------------------------------------
# Set-up and build
# -----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib
	$(PYTHON) -m pip install --quiet -e .

build: setup cosim cells layout

cdac:
	$(PYTHON) scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py --bridge unit
	$(PYTHON) scripts/gen_cdac.py --units

# Drawn arrays. Magic reads its script from stdin when the script stops on an
# error, so stdin is closed, and a GDS left from an earlier run is removed.
layout: build/gds/cdac.gds build/gds/cdac_unit_bridge.gds build/gds/cdac_units.gds build/gds/lsb_reset.gds

build/gds/%.gds: layout/cdac.tcl spice/%.spice
	mkdir -p $(@D)
	rm -f $@
	CDAC_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl < /dev/null > $(@D)/$*.log 2>&1
	test -s $@ || { cat $(@D)/$*.log; exit 1; }

# committed picture of the array, drawn again after a layout change
doc/cdac_layout.png: build/gds/cdac.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

build/gds/lsb_reset.gds: layout/lsb_reset.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lsb_reset.tcl < /dev/null > $(@D)/lsb_reset.log 2>&1
	test -s $@ || { cat $(@D)/lsb_reset.log; exit 1; }

include rtl/rtl.mk
include flow/flow.mk
include model/model.mk

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

convert: build
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner typical

# Every configuration runs even when an earlier one fails.
RUN_CONFIGS = status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: build
	$(PYTHON) -m pytest -q tests
	$(RUN_CONFIGS)

signoff: build
	$(RUN_CONFIGS)

# the project keeps an equal copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Power by block
# -----------------------------------------------------------------------------

POWER_CORNERS := typical slow_cold fast_hot
POWER_OUT     := build/power_blocks

power-blocks: setup cells build/cuyo_split_blocks.spice
	rm -rf $(POWER_OUT)
	$(MAKE) -j3 $(POWER_CORNERS:%=$(POWER_OUT)/%.log)
	grep -h "^adc_power_blocks" $(POWER_CORNERS:%=$(POWER_OUT)/%.log)

build/cuyo_split_blocks.spice: spice/cuyo_split.spice scripts/block_supplies.py
	$(PYTHON) scripts/block_supplies.py $< $@

# sim exits 1 when a run fails, which stops make here
$(POWER_OUT)/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim characterization/power.toml adc_power_blocks --corner $* -j 1 \
	    --out $(POWER_OUT)/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------

CROSSINGS        := fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := comp_offset cdac_linearity sampler_tracking comp_noise comp_decision adc_dc
CROSSING_JOBS    := 3
CROSSINGS_OUT    := build/crossings
CROSSINGS_RUN     = make crossings at commit $(shell git describe --always --dirty)
CROSSING_LOGS    := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(CROSSINGS_OUT)/$(corner)/%.log))

crossings: setup cosim
	rm -rf $(CROSSINGS_OUT) $(CROSSINGS_OUT).md
	$(MAKE) -j$(CROSSING_JOBS) $(CROSSINGS_OUT).md

$(CROSSINGS_OUT).md: $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS_OUT) $@ --run "$(CROSSINGS_RUN)" \
	    --corners $(CROSSINGS) --benches $(CROSSING_BENCHES)

# Every run gets its own --out, because sim empties its folder first and
# names it after the configuration alone. sim exits 1 on a missed row or a
# failed run, so the status is dropped here and the table reports both.
# sim takes --samples 0 or at least 2, and 0 leaves the offset rows out, so
# comp_offset runs two mismatch samples.
$(CROSSINGS_OUT)/%.log:
	mkdir -p $(@D)
	start=$$(date +%s); \
	$(SIGNOFF) sim crossings/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 \
	    $(if $(filter comp_offset,$(notdir $*)),--samples 2) --out $(CROSSINGS_OUT)/$* > $@.part 2>&1; \
	echo "$* took $$(($$(date +%s) - start)) s"
	mv $@.part $@

# -----------------------------------------------------------------------------
# DAC error in the first trials, against the first release
# -----------------------------------------------------------------------------

# The first release is the last commit of the ten-trial converter. It gets
# the same deck in a copy of its own tree and runs with its own blocks.
FIRST_RELEASE     := eb01d9f
FIRST_RELEASE_DIR := build/first_release
SETTLING_OUT      := build/settling
SETTLING_RUN       = $(SIGNOFF) sim characterization/settling.toml adc_settling --corner slow_cold -j 1

settling: setup cosim layout
	rm -rf $(SETTLING_OUT) $(FIRST_RELEASE_DIR)
	mkdir -p $(SETTLING_OUT) $(FIRST_RELEASE_DIR)
	git archive $(FIRST_RELEASE) | tar -x -C $(FIRST_RELEASE_DIR)
	cp benches/adc_settling.sp benches/adc_inputs.inc $(FIRST_RELEASE_DIR)/benches/
	cp characterization/settling.toml $(FIRST_RELEASE_DIR)/characterization/
	$(MAKE) -C $(FIRST_RELEASE_DIR) cosim layout > $(SETTLING_OUT)/first_release_build.log 2>&1
	$(MAKE) -j2 $(SETTLING_OUT)/present.log $(SETTLING_OUT)/first_release.log
	grep -h "^adc_settling" $(SETTLING_OUT)/present.log $(SETTLING_OUT)/first_release.log

# sim exits 1 when a run fails, which stops make here
$(SETTLING_OUT)/present.log:
	$(SETTLING_RUN) --out $(SETTLING_OUT)/present > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(SETTLING_OUT)/first_release.log:
	cd $(FIRST_RELEASE_DIR) && $(SETTLING_RUN) --out build/settling > $(abspath $@).part 2>&1 \
	    || { cat $(abspath $@).part; exit 1; }
	mv $@.part $@

# -----------------------------------------------------------------------------
# Memory and full scale under the package
# -----------------------------------------------------------------------------

# The memory bench and the whole converter read the same two codes at
# slow_cold; the full-scale inputs run at fast_hot, where the reset leaks.
PACKAGE_OUT := build/package_runs

memory: setup cosim layout
	rm -rf $(PACKAGE_OUT)/memory
	$(MAKE) -j2 $(PACKAGE_OUT)/memory/top_memory.log $(PACKAGE_OUT)/memory/adc_memory.log
	grep -h "^top_memory\|^adc_memory" $(PACKAGE_OUT)/memory/*.log

fullscale: setup cosim layout
	rm -rf $(PACKAGE_OUT)/fullscale
	$(MAKE) $(PACKAGE_OUT)/fullscale/adc_fullscale.log
	grep -h "^adc_fullscale" $(PACKAGE_OUT)/fullscale/adc_fullscale.log

# sim exits 1 when a run fails, which stops make here
$(PACKAGE_OUT)/memory/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim characterization/package.toml $* --corner slow_cold -j 1 \
	    --out $(@D)/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(PACKAGE_OUT)/fullscale/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim characterization/package.toml $* --corner fast_hot -j 1 \
	    --out $(@D)/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
