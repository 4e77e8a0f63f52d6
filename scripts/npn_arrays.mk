# ---------------------------------------------------------------------------
# npn_arrays.mk  core dVbe error for npn13G2 unit arrays
# ---------------------------------------------------------------------------

ARRAY_DIR      := build/npn_arrays
ARRAY_VARIANTS := 1_8 4_32 4_44
ARRAY_CORNERS  := typical slow_cold fast_hot
ARRAY_SEEDS    := 0 $(shell seq 1 10)
ARRAY_CELLS    := cells/startup.spice cells/bank.spice cells/swap.spice cells/output.spice cells/buffer.spice
ARRAY_RUNS     := $(foreach variant,$(ARRAY_VARIANTS),$(foreach corner,$(ARRAY_CORNERS),$(foreach seed,$(ARRAY_SEEDS),$(ARRAY_DIR)/$(variant)/$(corner)/$(seed)/run.log)))

# corner: MOS, passives and HBT sections, supply, temperature
ARRAY_typical   := mos_tt res_typ cap_typ hbt_typ 3.3 27
ARRAY_slow_cold := mos_ss res_wcs cap_wcs hbt_wcs 3.0 -40
ARRAY_fast_hot  := mos_ff res_bcs cap_bcs hbt_bcs 3.6 125

.PHONY: npn-arrays

# ---------------------------------------------------------------------------
# Every variant, corner and seed, two ngspice runs at a time
# ---------------------------------------------------------------------------

npn-arrays:
	@$(MAKE) --no-print-directory -s $(foreach variant,$(ARRAY_VARIANTS),$(ARRAY_DIR)/$(variant)/core.spice)
	@$(MAKE) --no-print-directory -s -j2 $(ARRAY_RUNS)
	@$(PYTHON) scripts/error_split.py arrays $(ARRAY_DIR)

$(ARRAY_DIR)/%/core.spice: scripts/gen_core_variant.py cells/core.spice
	$(PYTHON) $< $(subst _, ,$*) $@

# ---------------------------------------------------------------------------
# One run: the corner's sections with HBT mismatch only, seed 0 without
# ---------------------------------------------------------------------------

array_variant = $(word 1,$(subst /, ,$*))
array_corner  = $(word 2,$(subst /, ,$*))
array_seed    = $(word 3,$(subst /, ,$*))
array_setting = $(word $(1),$(ARRAY_$(array_corner)))
array_hbt     = $(call array_setting,4)$(if $(filter 0,$(array_seed)),,_mismatch)

# The variant's core.spice is made first by npn-arrays.
$(ARRAY_DIR)/%/run.log: benches/npn_array.sp $(ARRAY_CELLS)
	mkdir -p $(@D)
	printf '%s\n' \
	    "osdi '$(KIT_OSDI)/psp103.osdi'" \
	    "osdi '$(KIT_OSDI)/psp103_nqs.osdi'" \
	    "osdi '$(KIT_OSDI)/r3_cmc.osdi'" > $(@D)/.spiceinit
	printf '%s\n' "* $(array_variant) at $(array_corner), seed $(array_seed)" \
	    ".lib $(KIT_MODELS)/cornerMOShv.lib $(call array_setting,1)" \
	    ".lib $(KIT_MODELS)/cornerRES.lib $(call array_setting,2)" \
	    ".lib $(KIT_MODELS)/cornerCAP.lib $(call array_setting,3)" \
	    ".lib $(KIT_MODELS)/cornerHBT.lib $(array_hbt)" \
	    ".option seed=$(if $(filter 0,$(array_seed)),1,$(array_seed)) reltol=1e-4 method=gear" \
	    ".temp $(call array_setting,6)" \
	    ".param vdd=$(call array_setting,5)" \
	    ".include $(CURDIR)/$(ARRAY_DIR)/$(array_variant)/core.spice" > $(@D)/header.spice
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.part 2>&1 && mv run.part run.log
