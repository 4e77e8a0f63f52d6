# ---------------------------------------------------------------------------
# corner_sta.tcl  routed controller timed at one corner
# ---------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX FLOW_RC_SCALE FLOW_SPEF FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_sta.tcl: $name is not set"
    exit 1
  }
}

# ---------------------------------------------------------------------------
# Design and one Liberty
# ---------------------------------------------------------------------------

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------

# Loads go in ahead of the SPEF, because OpenSTA misjudges a load set after it
read_sdc $::env(FLOW_SDC)
set_propagated_clock [get_clocks clk_dem]

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

# The kit's rules hold one RC corner. It is scaled by about 11% towards the
# Liberty corner, as sign-off does for IHP.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

# check_setup returns 1 when no endpoint is unconstrained and no loop or
# multiply driven net is found
set constrained [check_setup -verbose]

set report [open $::env(FLOW_REPORT) w]
puts $report "check_setup_clean $constrained"
puts $report "worst_setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "worst_hold_slack_ns [format %.4f [sta::worst_slack -min]]"
close $report

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
