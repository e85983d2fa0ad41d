# =============================================================================
# model.mk    Long model runs outside CI
# =============================================================================

MODEL_FULL_OUT     ?= build/model_full
MODEL_FULL_CORNERS := typical slow_cold fast_hot

.PHONY: model-full

# The block figures come from model_sndr at each corner with nominal matching,
# and the long records reuse the model that each of its runs writes. The
# package is taken from this tree, so no installed copy is needed.
model-full: export PYTHONPATH := $(CURDIR)/model$(if $(PYTHONPATH),:$(PYTHONPATH))
model-full: export OMP_NUM_THREADS := 1
model-full: layout
	rm -rf $(MODEL_FULL_OUT)
	for corner in $(MODEL_FULL_CORNERS); do \
	    mkdir -p $(MODEL_FULL_OUT)/$$corner; \
	    $(SIGNOFF) sim $(CONFIG) model_sndr --corner $$corner --samples 0 -j 1 \
	        --out $(MODEL_FULL_OUT)/$$corner/sim > $(MODEL_FULL_OUT)/$$corner/sim.log 2>&1 \
	        || { cat $(MODEL_FULL_OUT)/$$corner/sim.log; exit 1; }; \
	done
	$(PYTHON) -m cuyo.model_full $(MODEL_FULL_OUT) $(MODEL_FULL_CORNERS)
	$(PYTHON) scripts/plot_spectrum.py $(MODEL_FULL_OUT) $(MODEL_FULL_OUT)/spectrum.png

# -----------------------------------------------------------------------------
# Sine on the transistors against the model
# -----------------------------------------------------------------------------

SINE_OUT     ?= build/sine
SINE_CORNERS := typical slow_cold
SINE_PHASES  := 0,120,240

.PHONY: sine

# Each corner runs the model's block benches, then the whole converter at
# every starting phase, the phases side by side and the two corners too. sim exits 1 when a run fails, which stops make here.
sine: export PYTHONPATH := $(CURDIR)/model$(if $(PYTHONPATH),:$(PYTHONPATH))
sine: export OMP_NUM_THREADS := 1
sine: cosim layout
	rm -rf $(SINE_OUT)
	$(MAKE) -j2 $(SINE_CORNERS:%=$(SINE_OUT)/%.log)
	$(PYTHON) -m cuyo.sine $(SINE_OUT) $(SINE_CORNERS)

$(SINE_OUT)/%.log:
	mkdir -p $(SINE_OUT)/$*
	$(SIGNOFF) sim characterization/sine.toml model_sndr --corner $* --samples 0 -j 1 \
	    --out $(SINE_OUT)/$*/model > $@.part 2>&1 || { cat $@.part; exit 1; }
	$(SIGNOFF) sim characterization/sine.toml adc_sine --corner $* --samples 0 -j 3 \
	    --at phase=$(SINE_PHASES) --out $(SINE_OUT)/$*/sine >> $@.part 2>&1 \
	    || { cat $@.part; exit 1; }
	mv $@.part $@
