# ---------------------------------------------------------------------------
# powerup.mk  whole-IP power-up runs in each supply order
# ---------------------------------------------------------------------------

KIT_MODELS     ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
KIT_OSDI       ?= /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
KIT_STDCELLS   ?= /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
POWERUP_DIR    := build/powerup
POWERUP_CASES  := normal vddd_first together vdda_first
POWERUP_TMAX   ?= 50n
POWERUP_KIT    := sg13g2_buf_1 sg13g2_inv_1 sg13g2_and2_1 sg13g2_or2_1 sg13g2_lgcp_1
POWERUP_BLOCKS := $(filter-out cells/tutsen.spice,$(wildcard cells/*.spice))

case_normal     := 0
case_together   := 1
case_vdda_first := 2
case_vddd_first := 3

# Step limit per case. 200 ns stalls Q1 at the first clock edge; the slow
# vdda ramp stalled on Q1 at 0.58 V of supply with 50 ns.
tmax_normal     := $(POWERUP_TMAX)
tmax_together   := $(POWERUP_TMAX)
tmax_vdda_first := $(POWERUP_TMAX)
tmax_vddd_first := 20n

.PHONY: powerup powerup-slow-ramp

# ---------------------------------------------------------------------------
# Four runs, two at a time, then one report per case
# ---------------------------------------------------------------------------

# -k lets every case report before the target fails. A stalled run leaves
# only run.part, which the report reads to say where it stopped.
powerup:
	@$(MAKE) --no-print-directory -s -k -j2 $(foreach name,$(POWERUP_CASES),$(POWERUP_DIR)/$(name)/run.log); \
	status=$$?; \
	for name in $(POWERUP_CASES); do \
	    normal=$(POWERUP_DIR)/normal; test $$name = normal && normal=; \
	    $(PYTHON) scripts/powerup_report.py $(POWERUP_DIR)/$$name $$normal > $(POWERUP_DIR)/$$name/figures.txt || status=1; \
	    sed "s/^/$$name./" $(POWERUP_DIR)/$$name/figures.txt; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Run folder: kit header, block netlists, harness and deck
# ---------------------------------------------------------------------------

# The log is written under another name and moved on success, so a run cut
# short is never taken as up to date. cells/tutsen.spice is left out of
# cells.spice because the harness includes it through sourcepath.
$(POWERUP_DIR)/%/run.log: benches/powerup.sp benches/harness.inc $(POWERUP_BLOCKS) cells/tutsen.spice $(COSIM_LIB)
	rm -rf $(@D)
	mkdir -p $(@D)
	printf '%s\n' \
	    "set ng_nomodcheck" \
	    "set norefvalue" \
	    "osdi $(KIT_OSDI)/mosvar.osdi" \
	    "osdi $(KIT_OSDI)/psp103.osdi" \
	    "osdi $(KIT_OSDI)/psp103_nqs.osdi" \
	    "osdi $(KIT_OSDI)/r3_cmc.osdi" \
	    "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(@D)/.spiceinit
	printf '%s\n' "* run at tt, 3.3 V, 27 C" \
	    ".lib $(KIT_MODELS)/cornerMOSlv.lib mos_tt" \
	    ".lib $(KIT_MODELS)/cornerMOShv.lib mos_tt" \
	    ".lib $(KIT_MODELS)/cornerRES.lib res_typ" \
	    ".lib $(KIT_MODELS)/cornerCAP.lib cap_typ" \
	    ".lib $(KIT_MODELS)/cornerHBT.lib hbt_typ" \
	    ".lib $(KIT_MODELS)/cornerDIO.lib dio_tt" \
	    ".include $(KIT_MODELS)/sg13g2_bondpad.lib" \
	    ".option seed=1 reltol=1e-4 method=gear" \
	    ".temp 27" \
	    ".param vdd=3.3" \
	    ".param vddd=1.2" \
	    ".include cells.spice" > $(@D)/header.spice
	for cell in $(POWERUP_KIT); do \
	    echo "* $$cell"; \
	    awk -v name=$$cell 'tolower($$1) == ".subckt" && $$2 == name { keep = 1 } \
	        keep { print } keep && tolower($$1) == ".ends" { keep = 0 }' $(KIT_STDCELLS); \
	    echo; \
	done > $(@D)/cells.spice
	cat $(POWERUP_BLOCKS) >> $(@D)/cells.spice
	for cell in $(POWERUP_KIT); do grep -q "^\.subckt $$cell " $(@D)/cells.spice || exit 1; done
	sed 's|\$$ROOT|$(CURDIR)|g' benches/harness.inc > $(@D)/harness.inc
	{ sed -n 1p benches/powerup.sp; echo ".include header.spice"; \
	  sed -e '1d' -e 's|^\.include benches/harness.inc|.include harness.inc|' \
	      -e 's|^\.param case=.*|.param case=$(case_$*)|' \
	      -e 's|^\.param tmax=.*|.param tmax=$(tmax_$*)|' benches/powerup.sp; } > $(@D)/run.sp
	md5sum benches/powerup.sp benches/harness.inc cells/*.spice $(COSIM_LIB) > $(@D)/inputs.md5
	cd $(@D) && ngspice -b run.sp > run.part 2>&1 && mv run.part run.log

# ---------------------------------------------------------------------------
# Search through a 1 ms vdda ramp at a locked corner
# ---------------------------------------------------------------------------

SLOW_RAMP_CORNER ?= slow_cold
SLOW_RAMP_TEMP   ?= -40
SLOW_RAMP_TMAX   ?= 2e-8
SLOW_RAMP_DIR    := build/powerup/slow_ramp_$(SLOW_RAMP_CORNER)_$(SLOW_RAMP_TEMP)

# Runs through signoff sim, which brings the locked corner and the extracted
# core and bank. Its --at takes plain numbers, so the step limit is in seconds.
powerup-slow-ramp: netlists cosim layout
	$(SIGNOFF) sim scripts/slow_ramp.toml powerup --corner $(SLOW_RAMP_CORNER) \
	    --at case=4 --at temp=$(SLOW_RAMP_TEMP) --at tmax=$(SLOW_RAMP_TMAX) -j 1 --out $(SLOW_RAMP_DIR)
