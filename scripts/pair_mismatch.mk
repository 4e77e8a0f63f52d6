# ---------------------------------------------------------------------------
# pair_mismatch.mk  Unit pair and npn pair mismatch runs
# ---------------------------------------------------------------------------

KIT_MODELS    ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
KIT_OSDI      ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
MISMATCH_DIR  := build/mismatch
PAIR_SEEDS    := $(shell seq 1 30)
NPN_SEEDS     := $(shell seq 1 10)

.PHONY: pair-mismatch npn-mismatch

# ---------------------------------------------------------------------------
# Run folder per seed: kit mismatch sections, seed and OSDI models
# ---------------------------------------------------------------------------

# $(1) folder, $(2) seed, $(3) kit library and section
define mismatch_folder
	mkdir -p $(1)
	printf '%s\n' \
	    "osdi '$(KIT_OSDI)/psp103.osdi'" \
	    "osdi '$(KIT_OSDI)/psp103_nqs.osdi'" \
	    "osdi '$(KIT_OSDI)/r3_cmc.osdi'" > $(1)/.spiceinit
	printf '%s\n' "* seed $(2)" ".lib $(KIT_MODELS)/$(3)" \
	    ".option seed=$(2) reltol=1e-4 method=gear" ".temp 27" > $(1)/header.spice
endef

# ---------------------------------------------------------------------------
# Unit pair, 30 seeds, sigma and bank yield
# ---------------------------------------------------------------------------

pair-mismatch:
	@rm -f $(MISMATCH_DIR)/pair_errors.txt
	@for seed in $(PAIR_SEEDS); do \
	    $(MAKE) --no-print-directory $(MISMATCH_DIR)/pair/$$seed/run.log SEED=$$seed || exit 1; \
	    value=$$(sed -n 's/^pair_error_pct = //p' $(MISMATCH_DIR)/pair/$$seed/run.log); \
	    test -n "$$value" || { echo "seed $$seed: no pair error" >&2; exit 1; }; \
	    echo "$$seed $$value" >> $(MISMATCH_DIR)/pair_errors.txt; \
	done
	@cat $(MISMATCH_DIR)/pair_errors.txt
	@$(PYTHON) scripts/bank_sizing.py errors $(MISMATCH_DIR)/pair_errors.txt

$(MISMATCH_DIR)/pair/%/run.log: benches/pair_mismatch.sp
	$(call mismatch_folder,$(@D),$*,cornerMOShv.lib mos_tt_mismatch)
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.log 2>&1

# ---------------------------------------------------------------------------
# npn 1:8 pair, 10 seeds, diagnostic only
# ---------------------------------------------------------------------------

npn-mismatch:
	@rm -f $(MISMATCH_DIR)/npn_dvbe.txt
	@for seed in $(NPN_SEEDS); do \
	    $(MAKE) --no-print-directory $(MISMATCH_DIR)/npn/$$seed/run.log SEED=$$seed || exit 1; \
	    split=$$(sed -n 's/^dvbe_split_mv = //p' $(MISMATCH_DIR)/npn/$$seed/run.log); \
	    single=$$(sed -n 's/^dvbe_single_mv = //p' $(MISMATCH_DIR)/npn/$$seed/run.log); \
	    test -n "$$split" -a -n "$$single" || { echo "seed $$seed: no dVbe" >&2; exit 1; }; \
	    echo "$$seed $$split $$single" >> $(MISMATCH_DIR)/npn_dvbe.txt; \
	done
	@echo "diagnostic, not a sign-off figure: dVbe in mV per seed (seed, 8 x Nx=1, one Nx=8)"
	@cat $(MISMATCH_DIR)/npn_dvbe.txt
	@sed -n 's/^dvbe_ideal_mv = /ideal without mismatch: /p' $(MISMATCH_DIR)/npn/1/run.log
	@awk '{ for (k = 2; k <= 3; k++) { sum[k] += $$k; square[k] += $$k * $$k } } \
	    END { for (k = 2; k <= 3; k++) { mean = sum[k] / NR; \
	    printf "%s: mean %.3f mV, sigma %.3f mV\n", (k == 2 ? "8 x Nx=1" : "one Nx=8"), \
	    mean, sqrt((square[k] - NR * mean * mean) / (NR - 1)) } }' $(MISMATCH_DIR)/npn_dvbe.txt

$(MISMATCH_DIR)/npn/%/run.log: benches/npn_pair.sp
	$(call mismatch_folder,$(@D),$*,cornerHBT.lib hbt_typ_mismatch)
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.log 2>&1
