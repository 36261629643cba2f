# ==========================================================================
# loop_load_post.tcl: loop figures of the single-load run
# ==========================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] macro.tcl]

set folder $env(SIGNOFF_DIR)
set times  [macro::analysis_times [file join $folder run.log]]
if {[llength $times] != 1} {
    error "run.log holds [llength $times] transient analysis times, 1 expected"
}
set run [macro::loop_figures [file join $folder loop_load.txt] [lindex $times 0]]

measure::print duty         [dict get $run duty]
measure::print core_uw      [expr {1e6 * [dict get $run power]}]
measure::print lock         [dict get $run lock]
measure::print late_changes [dict get $run late]
measure::print rail_mv      [expr {1e3 * [dict get $run rail]}]
measure::print cpu_cycle    [dict get $run cpu_cycle]
measure::print cpu_s        [lindex $times 0]
