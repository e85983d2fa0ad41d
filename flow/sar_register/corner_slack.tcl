# =============================================================================
# corner_slack.tcl    Routed slack of the register at one corner
# =============================================================================

# The flow times its corners in one session and reports the worst of both,
# so each corner is timed here alone, on the final database and its
# extracted parasitics. Run through the flow's own 'run' target, which sets
# RESULTS_DIR, REPORTS_DIR, SDC_FILE and the corners' Liberty lists.

set corner $::env(SAR_CORNER)
set report $::env(REPORTS_DIR)/corner_$corner.rpt

# -----------------------------------------------------------------------------
# Design at one corner
# -----------------------------------------------------------------------------

foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# -----------------------------------------------------------------------------
# Worst paths
# -----------------------------------------------------------------------------

proc worst_path {delay} {
    set path [lindex [find_timing_paths -path_delay $delay -sort_by_slack] 0]
    if {$path eq ""} {
        error "no constrained $delay path at corner $::corner"
    }
    return [list \
        [format %.4f [expr {[$path slack] * 1e9}]] \
        [get_full_name [get_property $path startpoint]] \
        [get_full_name [get_property $path endpoint]]]
}

lassign [worst_path max] setup_slack setup_start setup_end
lassign [worst_path min] hold_slack hold_start hold_end

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

# Figures first, one name and value a line, then the paths as text
set file [open $report.part w]
puts $file "corner          $corner"
puts $file "setup_slack_ns  $setup_slack"
puts $file "setup_start     $setup_start"
puts $file "setup_end       $setup_end"
puts $file "hold_slack_ns   $hold_slack"
puts $file "hold_start      $hold_start"
puts $file "hold_end        $hold_end"
puts $file "paths"
close $file

report_checks -path_delay max -format full_clock_expanded >> $report.part
report_checks -path_delay min -format full_clock_expanded >> $report.part
report_checks -path_delay max -group_path_count 40 -endpoint_path_count 1 \
    -format end >> $report.part
report_checks -path_delay min -group_path_count 40 -endpoint_path_count 1 \
    -format end >> $report.part
report_parasitic_annotation >> $report.part

file rename -force $report.part $report
