# ---------------------------------------------------------------------------
# hbt_sweep.mk  Core and output over temperature and HBT section
# ---------------------------------------------------------------------------

KIT_MODELS   ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
KIT_OSDI     ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
HBT_DIR      := build/hbt_sweep
HBT_SECTIONS := hbt_typ hbt_wcs hbt_bcs
HBT_TEMPS    := -40 27 125
HBT_POINTS   := $(foreach section,$(HBT_SECTIONS),$(foreach celsius,$(HBT_TEMPS),$(HBT_DIR)/$(section)/$(celsius)/run.log))
HBT_CELLS    := cells/core.spice cells/startup.spice cells/bank.spice cells/swap.spice cells/output.spice cells/buffer.spice

.PHONY: hbt-sweep

# ---------------------------------------------------------------------------
# Nine points, two ngspice runs at a time
# ---------------------------------------------------------------------------

hbt-sweep:
	@$(MAKE) --no-print-directory -s -j2 $(HBT_POINTS)
	@$(PYTHON) scripts/error_split.py sweep $(HBT_DIR)

# ---------------------------------------------------------------------------
# One point: tt MOS, typical passives, 3.3 V, the named HBT section
# ---------------------------------------------------------------------------

# The log is written under another name and moved on success, so a run
# that was cut short is never taken as up to date.
$(HBT_DIR)/%/run.log: benches/hbt_sweep.sp $(HBT_CELLS)
	mkdir -p $(@D)
	printf '%s\n' \
	    "osdi '$(KIT_OSDI)/psp103.osdi'" \
	    "osdi '$(KIT_OSDI)/psp103_nqs.osdi'" \
	    "osdi '$(KIT_OSDI)/r3_cmc.osdi'" > $(@D)/.spiceinit
	printf '%s\n' "* $(subst /, at ,$*) C" \
	    ".lib $(KIT_MODELS)/cornerMOShv.lib mos_tt" \
	    ".lib $(KIT_MODELS)/cornerRES.lib res_typ" \
	    ".lib $(KIT_MODELS)/cornerCAP.lib cap_typ" \
	    ".lib $(KIT_MODELS)/cornerHBT.lib $(firstword $(subst /, ,$*))" \
	    ".option reltol=1e-4 method=gear" \
	    ".temp $(lastword $(subst /, ,$*))" \
	    ".param vdd=3.3" > $(@D)/header.spice
	cd $(@D) && ngspice -b $(CURDIR)/$< > run.part 2>&1 && mv run.part run.log
