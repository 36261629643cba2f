# ==========================================================================
# loop_post.tcl: duty, span and core power of the loop bench
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set lock_cycles    64
set measure_cycles 256

proc run_figures {file} {
    global lock_cycles measure_cycles
    set run    [macro::cycles $file]
    set table  [dict get $run table]
    set time   [dict get $run time]
    set cycles [dict get $run cycles]
    set needed [expr {$lock_cycles + $measure_cycles}]
    if {[llength $cycles] < $needed} {
        error "$file holds [llength $cycles] DCO cycles, $needed needed"
    }
    set duty [measure::duty [measure::bits $cycles] $lock_cycles $measure_cycles]

    # core power over the measured cycles, VDDA and VDDL
    set start [lindex $cycles $lock_cycles 0]
    set end   [lindex $cycles [expr {$needed - 1}] 1]
    set power [expr {[measure::supply_power $time [measure::column $table v(vdda)] [measure::column $table i(vdda)] $start $end]
                   + [measure::supply_power $time [measure::column $table v(vddl)] [measure::column $table i(vddl)] $start $end]}]
    return [list $duty $power]
}

set folder $env(SIGNOFF_DIR)
lassign [run_figures [file join $folder loop_low.txt]]  duty_low  power_low
lassign [run_figures [file join $folder loop_high.txt]] duty_high power_high

measure::print duty_low  $duty_low
measure::print duty_high $duty_high
measure::print span      [expr {$duty_high - $duty_low}]
measure::print core_uw   [expr {1e6 * max($power_low, $power_high)}]
