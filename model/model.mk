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
