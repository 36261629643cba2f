# ==========================================================================
# loop_post.tcl: duty, span, power and timing checks of the loop bench
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set folder $env(SIGNOFF_DIR)
set times  [macro::analysis_times [file join $folder run.log]]
if {[llength $times] != 2} {
    error "run.log holds [llength $times] transient analysis times, 2 expected"
}
set low  [macro::loop_figures [file join $folder loop_low.txt]  [lindex $times 0]]
set high [macro::loop_figures [file join $folder loop_high.txt] [lindex $times 1]]

measure::print duty_low     [dict get $low duty]
measure::print duty_high    [dict get $high duty]
measure::print span         [expr {[dict get $high duty] - [dict get $low duty]}]
measure::print core_uw      [expr {1e6 * max([dict get $low power], [dict get $high power])}]
measure::print lock_low     [dict get $low lock]
measure::print lock_high    [dict get $high lock]
measure::print late_changes [expr {[dict get $low late] + [dict get $high late]}]
measure::print rail_mv      [expr {1e3 * max([dict get $low rail], [dict get $high rail])}]
measure::print cpu_cycle    [expr {max([dict get $low cpu_cycle], [dict get $high cpu_cycle])}]
