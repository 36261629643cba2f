# ==========================================================================
# loop_post.tcl: duty, span, power and timing checks of the loop bench
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set lock_window    16
set measure_cycles 256
set settle_cycles  16
set late_limit     100e-9

proc run_figures {file cpu} {
    global lock_window measure_cycles late_limit settle_cycles
    set run    [macro::cycles $file]
    set table  [dict get $run table]
    set time   [dict get $run time]
    set cycles [dict get $run cycles]
    set bits   [measure::bits $cycles]

    # Window from the detected lock, but not before the bias lines have
    # settled, about 0.3 ms after RUN.
    set lock  [measure::lock_cycle $bits $lock_window]
    set first [expr {max($lock - 1, $settle_cycles)}]
    if {[llength $cycles] < $first + $measure_cycles} {
        error "$file locks at cycle $lock and holds [llength $cycles] DCO cycles, [expr {$first + $measure_cycles}] needed"
    }
    set duty [measure::duty $bits $first $measure_cycles]

    # core power over the measured cycles, VDDA and VDDL
    set start [lindex $cycles $first 0]
    set end   [lindex $cycles [expr {$first + $measure_cycles - 1}] 1]
    set power [expr {[measure::supply_power $time [measure::column $table v(vdda)] [measure::column $table i(vdda)] $start $end]
                   + [measure::supply_power $time [measure::column $table v(vddl)] [measure::column $table i(vddl)] $start $end]}]

    # flip-flop timing over the whole run, node 1 at the Cm changes in the window
    set vdda  [lindex [measure::column $table v(vdda)] end]
    set settled $start
    set late  [measure::late_changes $time [measure::column $table v(xdut.dtap)] [measure::column $table v(xdut.b_out)] \
                   [expr {$vdda / 2}] [expr {$vdda / 2}] $late_limit]
    set rail  [measure::rail_distance $time [measure::column $table v(xdut.xcore.dtop)] [measure::column $table v(xdut.b_out)] \
                   [expr {$vdda / 2}] $settled $end]

    return [dict create duty $duty power $power lock $lock late $late rail $rail cpu_cycle [expr {$cpu / [llength $cycles]}]]
}

# Transient analysis time of each run, in the order of the deck's runs
proc analysis_times {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set times [regexp -all -inline -line {^Transient analysis time = (\S+)} $text]
    set result {}
    foreach {line value} $times {
        lappend result [measure::number $value "analysis time"]
    }
    return $result
}

set folder $env(SIGNOFF_DIR)
set times  [analysis_times [file join $folder run.log]]
if {[llength $times] != 2} {
    error "run.log holds [llength $times] transient analysis times, 2 expected"
}
set low  [run_figures [file join $folder loop_low.txt]  [lindex $times 0]]
set high [run_figures [file join $folder loop_high.txt] [lindex $times 1]]

measure::print duty_low     [dict get $low duty]
measure::print duty_high    [dict get $high duty]
measure::print span         [expr {[dict get $high duty] - [dict get $low duty]}]
measure::print core_uw      [expr {1e6 * max([dict get $low power], [dict get $high power])}]
measure::print lock_low     [dict get $low lock]
measure::print lock_high    [dict get $high lock]
measure::print late_changes [expr {[dict get $low late] + [dict get $high late]}]
measure::print rail_mv      [expr {1e3 * max([dict get $low rail], [dict get $high rail])}]
measure::print cpu_cycle    [expr {max([dict get $low cpu_cycle], [dict get $high cpu_cycle])}]
