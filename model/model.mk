# ---------------------------------------------------------------------------
# model.mk  real-number model of the whole sensor
# ---------------------------------------------------------------------------

MODEL_DIR     := build/model
MODEL_CORNERS := typical slow_cold fast_hot

.PHONY: model model-corners

# ---------------------------------------------------------------------------
# Block runs, model and whole-IP read
# ---------------------------------------------------------------------------

# one corner, CORNER=typical by default
model: netlists cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_DIR)/$(CORNER)

model-corners: netlists cosim layout
	for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(MODEL_DIR)/$$corner || exit 1; done
