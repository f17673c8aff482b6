# Routed slack at each corner

# Load the routed design
source $::env(PLATFORM_TCL)
read_db $::env(RESULTS_DIR)/6_final.odb

# The corners come from the platform, not from CORNERS, so that they stay
# the same whatever the flow repaired against.
set libraries [dict create slow $::env(WC_NLDM_LIB_FILES) fast $::env(BC_NLDM_LIB_FILES)]
define_corners {*}[dict keys $libraries]
dict for {corner files} $libraries {
  foreach library $files {
    read_liberty -corner $corner $library
  }
}
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Report the worst slack of each corner
# Times print in ns, whatever unit the SDC uses.
set report [open $::env(REPORTS_DIR)/7_corners.rpt w]
foreach corner [dict keys $libraries] {
  foreach {check limit} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $limit]
    puts $report [format "%s_%s_ns = %.4f" $check $corner [expr {[sta::time_ui_sta $slack] * 1e9}]]
  }
}
close $report

# Keep the worst paths and the unconstrained endpoints for the record
foreach corner [dict keys $libraries] {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}
check_setup -verbose
