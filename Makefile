# ---------------------------------------------------------------------------
# Makefile  builds, benches and tests of tutsen
# ---------------------------------------------------------------------------

CONFIG  := signoff/tutsen.toml
CORNER  ?= typical
SIGNOFF := signoff
PYTHON  ?= python3

.PHONY: all netlists search published sim corners pex mc curve test pytest clean

all: netlists cosim layout

include rtl/controller.mk
include scripts/pair_mismatch.mk
include scripts/hbt_sweep.mk
include scripts/error_split.mk
include scripts/powerup.mk
include scripts/npn_arrays.mk
include scripts/layout.mk
include scripts/crossings.mk
include model/stats.mk
include model/model.mk
include flow/flow.mk
include scripts/datasheet.mk

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------

netlists: cells/output.spice cells/tutsen.spice benches/harness.inc

cells/output.spice: scripts/gen_output.py
	$(PYTHON) $<

cells/tutsen.spice: scripts/gen_top.py
	$(PYTHON) $<

benches/harness.inc: scripts/gen_harness.py
	$(PYTHON) $<

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# whole IP at one corner, each cycle's winner printed
search: netlists cosim layout
	$(SIGNOFF) sim $(CONFIG) search --corner $(CORNER)

published: netlists cosim layout
	$(SIGNOFF) sim $(CONFIG) published --corner $(CORNER)

# every block bench at one corner
sim: netlists cosim layout
	for bench in core_loop startup comparator buffer_loop level_up p4_step; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

corners: netlists cosim
	for corner in typical slow_cold fast_hot; do $(MAKE) --no-print-directory sim CORNER=$$corner || exit 1; done

# block benches at every corner, on the extracted core and bank
pex: netlists cosim layout
	$(SIGNOFF) sim $(CONFIG) core_loop startup comparator buffer_loop p4_step --samples 0

mc: netlists cosim layout
	$(SIGNOFF) sim $(CONFIG) search --corner $(CORNER) --samples 3

# datasheet curve, typical corner without mismatch
curve: netlists cosim
	$(SIGNOFF) sim scripts/curve.toml curve --corner typical

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest logic-bench logic-reset rules

clean:
	rm -rf build
