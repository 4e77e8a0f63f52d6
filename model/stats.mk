# ---------------------------------------------------------------------------
# stats.mk  winner distribution of the bank model
# ---------------------------------------------------------------------------

STATS_DIR    := build/model_stats
STATS_BANKS  := 10000
STATS_SEED   := 1
STATS_TB     := model/stats_tb.sv
STATS_MODEL  := model/survivor_bank.sv

.PHONY: model-stats

# ---------------------------------------------------------------------------
# Sampled banks through the controller and the bank model
# ---------------------------------------------------------------------------

# sigma comes from the unit pair runs and the threshold from the bound of
# the comparator threshold row, so neither is typed in here
model-stats: $(STATS_DIR)/stats_tb.vvp
	@$(MAKE) --no-print-directory pair-mismatch > $(STATS_DIR)/pair_mismatch.log 2>&1 \
	    || { cat $(STATS_DIR)/pair_mismatch.log; exit 1; }
	@threshold=$$($(PYTHON) scripts/model_stats.py threshold $(CONFIG)) && \
	$(PYTHON) scripts/model_stats.py draw $(MISMATCH_DIR)/pair_errors.txt \
	    --banks $(STATS_BANKS) --seed $(STATS_SEED) --out $(STATS_DIR)/banks.txt && \
	rm -f $(STATS_DIR)/winners.txt && \
	vvp -n $< +banks=$(STATS_DIR)/banks.txt +winners=$(STATS_DIR)/winners.txt +threshold=$$threshold && \
	$(PYTHON) scripts/model_stats.py analyse $(MISMATCH_DIR)/pair_errors.txt \
	    $(STATS_DIR)/banks.txt $(STATS_DIR)/winners.txt

$(STATS_DIR)/stats_tb.vvp: $(STATS_TB) $(CONTROLLER_RTL) $(STATS_MODEL)
	mkdir -p $(STATS_DIR)
	$(IVERILOG) -s stats_tb -o $@ $^
