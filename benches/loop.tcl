# ==========================================================================
# loop.tcl: whole macro at both span ends, side by side
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

# RUN comes about 0.22 ms after enable. At 20.8 us and 21.8 us of mean DCO
# period, 6.2 ms and 6.5 ms give about 287 cycles each, 15 more than the 16
# settling cycles and the 256 measured, so a lock up to cycle 32 is still
# measured from lock. Every cycle is simulated on the bench's critical path.
set figures [macro::loop_loads {
    low  5.0e-12 6.2e-3
    high 6.5e-12 6.5e-3
}]
set low  [dict get $figures low]
set high [dict get $figures high]

measure::print duty_low     [dict get $low duty]
measure::print duty_high    [dict get $high duty]
measure::print span         [expr {[dict get $high duty] - [dict get $low duty]}]
measure::print core_uw      [expr {1e6 * max([dict get $low power], [dict get $high power])}]
measure::print lock_low     [dict get $low lock]
measure::print lock_high    [dict get $high lock]
measure::print late_changes [expr {[dict get $low late] + [dict get $high late]}]
measure::print rail_mv      [expr {1e3 * max([dict get $low rail], [dict get $high rail])}]
measure::print cpu_cycle    [expr {max([dict get $low cpu_cycle], [dict get $high cpu_cycle])}]
