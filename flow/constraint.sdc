# ---------------------------------------------------------------------------
# constraint.sdc  controller timing constraints
# ---------------------------------------------------------------------------

current_design controller

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name clk_dem -period 1000.0 [get_ports clk_dem]

# clk_phase rises 10 ns after a clk_dem rising edge. Inside the controller it
# reaches data pins only, so it is a virtual clock that launches its own port
# and gets no tree.
create_clock -name clk_phase -period 4000.0 -waveform {10.0 2010.0}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set phase_input   [get_ports clk_phase]
set async_inputs  [get_ports {en ready force force_code[*] force_swap}]
set strobe_inputs [get_ports cmp]
set outputs       [all_outputs]

# Inputs come from 1.2 V logic or from the level_down inverters
set_input_transition 0.3 [all_inputs]

# Input stage of level_up (1.5 um2 of sg13_hv gate) and its wire, more than
# the kit buffer that the top level places ahead of it
set_load 0.008 $outputs

# The comparator latches on the shifted clk_dem edge (10 ns late) and its
# decision reaches cmp through level_down
set_input_delay -clock clk_dem -min 10.0 $strobe_inputs
set_input_delay -clock clk_dem -max 50.0 $strobe_inputs

# clk_phase toggles at its own port on both edges
set_input_delay -clock clk_phase 0.0 $phase_input
set_input_delay -clock clk_phase -clock_fall -add_delay 0.0 $phase_input

# en and ready are synchronised inside and the force inputs are static, so
# only a setup bound of one period is kept and their hold checks are dropped
set_input_delay -clock clk_dem 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# level_up takes up to 200 ns, and every select line must settle within
# the clk_dem period
set_output_delay -clock clk_dem -max 300.0 $outputs
set_output_delay -clock clk_dem -min 0.0   $outputs
