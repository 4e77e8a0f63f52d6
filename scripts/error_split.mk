# ---------------------------------------------------------------------------
# error_split.mk  Untrimmed temperature error by source
# ---------------------------------------------------------------------------

KIT_MODELS   ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
KIT_OSDI     ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
SPLIT_DIR    := build/error_split
SPLIT_TEMPS  := 27 125
MATCH_SEEDS  := $(shell seq 1 10)
RATIO_SEEDS  := $(shell seq 1 20)
OFFSET_SEEDS := $(shell seq 1 10)

SPLIT_RUNS := \
    $(foreach celsius,$(SPLIT_TEMPS),$(foreach seed,$(MATCH_SEEDS),$(SPLIT_DIR)/output_match/$(celsius)/$(seed)/run.log)) \
    $(foreach celsius,$(SPLIT_TEMPS),$(foreach seed,$(RATIO_SEEDS),$(SPLIT_DIR)/resistor_ratio/$(celsius)/$(seed)/run.log)) \
    $(foreach celsius,$(SPLIT_TEMPS),$(foreach seed,$(OFFSET_SEEDS),$(SPLIT_DIR)/buffer_offset/$(celsius)/$(seed)/run.log))

.PHONY: error-split

# ---------------------------------------------------------------------------
# Collect every source, then convert and print
# ---------------------------------------------------------------------------

# The npn and unit-pair figures come from their own targets. Each table
# file is rebuilt from its run logs, so a seed without its figure stops
# the target before anything is printed.
error-split:
	@$(MAKE) --no-print-directory npn-mismatch > /dev/null
	@$(MAKE) --no-print-directory pair-mismatch > /dev/null
	@$(MAKE) --no-print-directory -s -j2 $(SPLIT_RUNS)
	@rm -rf $(SPLIT_DIR)/tables
	@mkdir -p $(SPLIT_DIR)/tables
	@cp $(MISMATCH_DIR)/npn_dvbe.txt $(MISMATCH_DIR)/pair_errors.txt $(SPLIT_DIR)/tables/
	@sed -n 's/^dvbe_ideal_mv = //p' $(MISMATCH_DIR)/npn/1/run.log > $(SPLIT_DIR)/tables/npn_ideal.txt
	@for celsius in $(SPLIT_TEMPS); do \
	    for seed in $(MATCH_SEEDS); do \
	        value=$$(sed -n 's/^ratio_error_pct = //p' $(SPLIT_DIR)/output_match/$$celsius/$$seed/run.log); \
	        echo "$$seed $$value" >> $(SPLIT_DIR)/tables/output_match_$$celsius.txt; \
	    done; \
	    for seed in $(RATIO_SEEDS); do \
	        value=$$(sed -n 's/^ratio_error_pct = //p' $(SPLIT_DIR)/resistor_ratio/$$celsius/$$seed/run.log); \
	        echo "$$seed $$value" >> $(SPLIT_DIR)/tables/resistor_ratio_$$celsius.txt; \
	    done; \
	    for seed in $(OFFSET_SEEDS); do \
	        offset=$$(sed -n 's/^offset_mv = //p' $(SPLIT_DIR)/buffer_offset/$$celsius/$$seed/run.log); \
	        level=$$(sed -n 's/^vout_v = //p' $(SPLIT_DIR)/buffer_offset/$$celsius/$$seed/run.log); \
	        echo "$$seed $$offset $$level" >> $(SPLIT_DIR)/tables/buffer_offset_$$celsius.txt; \
	    done; \
	done
	@$(PYTHON) scripts/error_split.py split $(SPLIT_DIR)/tables

# ---------------------------------------------------------------------------
# Run folder per seed: kit sections, seed, temperature and OSDI models
# ---------------------------------------------------------------------------

# $(1) folder, $(2) seed, $(3) temperature, $(4) kit sections
define split_folder
	mkdir -p $(1)
	printf '%s\n' \
	    "osdi '$(KIT_OSDI)/psp103.osdi'" \
	    "osdi '$(KIT_OSDI)/psp103_nqs.osdi'" \
	    "osdi '$(KIT_OSDI)/r3_cmc.osdi'" > $(1)/.spiceinit
	printf '%s\n' "* seed $(2) at $(3) C" \
	    $(foreach section,$(4),".lib $(KIT_MODELS)/$(subst :, ,$(section))") \
	    ".option seed=$(2) reltol=1e-4 method=gear" ".temp $(3)" \
	    ".param vdd=3.3 celsius=$(3)" > $(1)/header.spice
endef

split_seed    = $(lastword $(subst /, ,$*))
split_celsius = $(firstword $(subst /, ,$*))

MOS_MISMATCH := cornerMOShv.lib:mos_tt_mismatch cornerRES.lib:res_typ cornerCAP.lib:cap_typ

# ---------------------------------------------------------------------------
# Output mirror, the output_match bench with a header in front
# ---------------------------------------------------------------------------

$(SPLIT_DIR)/output_match/%/run.log: benches/output_match.sp cells/output.spice
	$(call split_folder,$(@D),$(split_seed),$(split_celsius),$(MOS_MISMATCH))
	echo ".include $(CURDIR)/cells/output.spice" >> $(@D)/header.spice
	{ sed -n 1p $<; echo ".include header.spice"; sed 1d $<; } > $(@D)/run.sp
	cd $(@D) && ngspice -b run.sp > run.part 2>&1 && mv run.part run.log

# ---------------------------------------------------------------------------
# Rout to R1 segments and buffer offset
# ---------------------------------------------------------------------------

$(SPLIT_DIR)/resistor_ratio/%/run.log: benches/resistor_ratio.sp
	$(call split_folder,$(@D),$(split_seed),$(split_celsius),cornerRES.lib:res_typ_mismatch)
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.part 2>&1 && mv run.part run.log

$(SPLIT_DIR)/buffer_offset/%/run.log: benches/buffer_offset.sp cells/output.spice cells/buffer.spice
	$(call split_folder,$(@D),$(split_seed),$(split_celsius),$(MOS_MISMATCH))
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.part 2>&1 && mv run.part run.log
