# ---------------------------------------------------------------------------
# crossings.mk  block benches at the crossings of the ranges
# ---------------------------------------------------------------------------

CROSSINGS_CONFIG  := scripts/crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_CORNERS := ss_cold ss_hot ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSINGS_BENCHES := core_loop startup comparator buffer_loop level_up p4_step bank_pair
CROSSINGS_SEED    ?= 1
CROSSINGS_INPUTS  := $(CROSSINGS_CONFIG) signoff/tutsen.toml signoff/tutsen.limits.toml $(wildcard cells/*.spice) \
                     $(LAYOUT_DIR)/core.gds $(LAYOUT_DIR)/bank.gds $(LAYOUT_DIR)/core_extracted.spice
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_DIR)/$(bench)/$(corner)/sim.log))

.PHONY: crossings

# ---------------------------------------------------------------------------
# Every bench at every crossing, two runs at a time, then one table
# ---------------------------------------------------------------------------

# -k lets every run finish before the target fails. The report reads the
# sim.part of a run that stopped and prints its rows as failed.
crossings: cells/output.spice layout
	@$(MAKE) --no-print-directory -s -k -j2 $(CROSSINGS_RUNS); \
	status=$$?; \
	mkdir -p $(CROSSINGS_DIR); \
	$(PYTHON) scripts/crossings_report.py $(CROSSINGS_DIR) --benches $(CROSSINGS_BENCHES) --corners $(CROSSINGS_CORNERS) \
	    > $(CROSSINGS_DIR)/figures.txt || status=1; \
	cat $(CROSSINGS_DIR)/figures.txt; \
	exit $$status

# ---------------------------------------------------------------------------
# One bench at one crossing
# ---------------------------------------------------------------------------

# signoff sim empties its --out folder, so each run gets its own. The log is
# moved to sim.log only when signoff exits 0, so a stopped or missed run is
# never taken as up to date.
define crossings_run
$(CROSSINGS_DIR)/$(1)/$(2)/sim.log: benches/$(1).sp $(CROSSINGS_INPUTS)
	rm -rf $$(@D)
	mkdir -p $$(@D)
	md5sum $$^ > $$(@D)/inputs.md5
	/usr/bin/time -f "cpu_s = %U %S" -o $$(@D)/time.txt \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(1) --corner $(2) --samples 0 --seed $(CROSSINGS_SEED) -j 1 \
	    --out $$(@D)/signoff > $$(@D)/sim.part 2>&1; \
	status=$$$$?; echo "exit = $$$$status" > $$(@D)/exit.txt; \
	test $$$$status = 0 && mv $$(@D)/sim.part $$@
endef

$(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(eval $(call crossings_run,$(bench),$(corner)))))
