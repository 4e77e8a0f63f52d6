# ---------------------------------------------------------------------------
# controller.mk  controller cosim library and logic benches
# ---------------------------------------------------------------------------

CONTROLLER_RTL  := rtl/controller.sv
COSIM_TOP       := rtl/tutsen_cosim.v
COSIM_DIR       := build/cosim
COSIM_LIB       := $(COSIM_DIR)/tutsen_cosim.so
VLNGGEN         := /usr/local/share/ngspice/scripts/vlnggen
LOGIC_DIR       := build/logic
LOGIC_BENCH     := tests/logic/controller_tb.sv
LOGIC_RESET     := tests/logic/controller_reset_tb.sv
BANK_MODEL      := model/survivor_bank.sv
IVERILOG        := iverilog -g2012 -Wall -Wno-timescale

.PHONY: cosim logic-bench logic-reset

# keep the default goal of the including Makefile
CONTROLLER_SAVED_GOAL := $(.DEFAULT_GOAL)

# ---------------------------------------------------------------------------
# d_cosim library
# ---------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v file and refuses to run
# beside a stale inputs.h, so the folder is cleared first
$(COSIM_LIB): $(COSIM_TOP) $(CONTROLLER_RTL) rtl/controller.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- $(VLNGGEN) --top-module tutsen_cosim \
	    $(abspath $(COSIM_TOP)) $(abspath $(CONTROLLER_RTL)) \
	    < /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $@ || (cat $(COSIM_DIR)/vlnggen.log; echo "cosim build failed"; false)

# ---------------------------------------------------------------------------
# Icarus benches
# ---------------------------------------------------------------------------

logic-bench: $(LOGIC_DIR)/controller_tb.vvp
	vvp -n $<

logic-reset: $(LOGIC_DIR)/controller_reset_tb.vvp
	vvp -n $<

# the bank model is a second root unless the top is named
$(LOGIC_DIR)/controller_tb.vvp: $(LOGIC_BENCH) $(CONTROLLER_RTL) $(BANK_MODEL)
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s controller_tb -o $@ $^

$(LOGIC_DIR)/controller_reset_tb.vvp: $(LOGIC_RESET) $(CONTROLLER_RTL) $(BANK_MODEL)
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s controller_reset_tb -o $@ $^

.DEFAULT_GOAL := $(CONTROLLER_SAVED_GOAL)
