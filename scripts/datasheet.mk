# ---------------------------------------------------------------------------
# datasheet.mk  generated datasheet and its plots
# ---------------------------------------------------------------------------

DATASHEET_DIR      ?= doc
DATASHEET_RUN      ?= build/signoff/tutsen
DATASHEET_TEMPLATE ?= doc/datasheet.template.md
DATASHEET_COMMIT   ?=

.PHONY: datasheet

# Reads the last sign-off run and the model statistics and builds nothing,
# so it runs after signoff run signoff/tutsen.toml (which makes both).
datasheet:
	$(PYTHON) scripts/gen_datasheet.py --run $(DATASHEET_RUN) --config $(CONFIG) \
	    --template $(DATASHEET_TEMPLATE) --stats $(STATS_DIR) \
	    --pair-errors $(MISMATCH_DIR)/pair_errors.txt --out $(DATASHEET_DIR) \
	    $(if $(DATASHEET_COMMIT),--commit "$(DATASHEET_COMMIT)")
