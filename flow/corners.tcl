# Routed slack at each corner

# Load the routed design
source $::env(PLATFORM_TCL)
read_db $::env(RESULTS_DIR)/6_final.odb

# The corners come from the platform, not from CORNERS, so that they stay
# the same whatever the flow repaired against. The typical corner (0.70 V,
# 25 C) is used for power only.
set libraries [dict create slow $::env(WC_NLDM_LIB_FILES) fast $::env(BC_NLDM_LIB_FILES) \
                 typical $::env(TC_NLDM_LIB_FILES)]
set timed {slow fast}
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
foreach corner $timed {
  foreach {check limit} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $limit]
    puts $report [format "%s_%s_ns = %.4f" $check $corner [expr {[sta::time_ui_sta $slack] * 1e9}]]
  }
}
close $report

# Report the worst slack of each path group and corner
# A group name with a space is passed as a one-element list, or OpenSTA
# reads each word as a group of its own.
set report [open $::env(REPORTS_DIR)/7_groups.rpt w]
foreach group [sta::path_group_names] {
  set label [string map {" " _} $group]
  foreach corner $timed {
    foreach {check limit} {setup max hold min} {
      set paths [find_timing_paths -path_group [list $group] -corner $corner -path_delay $limit \
                   -group_path_count 1 -endpoint_path_count 1]
      if {[llength $paths] == 1} {
        set slack [get_property [lindex $paths 0] slack]
        puts $report [format "%s_%s_%s_ns = %.4f" $check $corner $label [expr {[sta::time_ui_sta $slack] * 1e9}]]
      }
    }
  }
}
close $report

# Report the power at the typical corner
# No activity is set, so OpenSTA takes its defaults: the clocks of the
# constraint, every data input at 0.1 transitions per period of the fastest
# clock, and the rest propagated through the logic.
report_power -corner typical > $::env(REPORTS_DIR)/7_power.rpt

# Keep the worst paths and the unconstrained endpoints for the record
foreach corner $timed {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}
check_setup -verbose
