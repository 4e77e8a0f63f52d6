# ---------------------------------------------------------------------------
# stats.mk  winner distribution of the bank model
# ---------------------------------------------------------------------------

STATS_DIR    := build/model_stats
STATS_BANKS  := 10000
STATS_SEED   := 1
STATS_TB     := model/stats_tb.sv
STATS_MODEL  := model/survivor_bank.sv
STATS_SEEDS  := 8

.PHONY: model-stats

# ---------------------------------------------------------------------------
# Sampled banks through the controller and the bank model
# ---------------------------------------------------------------------------

# sigma comes from the unit pair runs, and each bank's threshold is drawn
# from the comparator's own runs over kit mismatch seeds at typical, so
# neither is typed in here
model-stats: $(STATS_DIR)/stats_tb.vvp
	@$(MAKE) --no-print-directory pair-mismatch > $(STATS_DIR)/pair_mismatch.log 2>&1 \
	    || { cat $(STATS_DIR)/pair_mismatch.log; exit 1; }
	@$(PYTHON) scripts/comparator_spread.py --seeds $(STATS_SEEDS) --dir $(STATS_DIR)/comparator \
	    --out $(STATS_DIR)/thresholds.txt > $(STATS_DIR)/comparator.log 2>&1 \
	    || { cat $(STATS_DIR)/comparator.log; exit 1; }
	@grep -v '^ngspice ' $(STATS_DIR)/comparator.log
	@$(PYTHON) scripts/model_stats.py draw $(MISMATCH_DIR)/pair_errors.txt $(STATS_DIR)/thresholds.txt \
	    --banks $(STATS_BANKS) --seed $(STATS_SEED) --out $(STATS_DIR)/banks.txt && \
	rm -f $(STATS_DIR)/winners.txt && \
	vvp -n $< +banks=$(STATS_DIR)/banks.txt +winners=$(STATS_DIR)/winners.txt && \
	$(PYTHON) scripts/model_stats.py analyse $(MISMATCH_DIR)/pair_errors.txt $(STATS_DIR)/thresholds.txt \
	    $(STATS_DIR)/banks.txt $(STATS_DIR)/winners.txt

$(STATS_DIR)/stats_tb.vvp: $(STATS_TB) $(CONTROLLER_RTL) $(STATS_MODEL)
	mkdir -p $(STATS_DIR)
	$(IVERILOG) -s stats_tb -o $@ $^
