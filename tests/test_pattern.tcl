# ==========================================================================
# test_pattern.tcl: tests of the DCO pattern memory measure
# ==========================================================================

source [file join $::repo_root tcl pattern.tcl]

# --------------------------------------------------------------------------
# Synthetic DCO periods
# --------------------------------------------------------------------------

# Each period is LOW, plus STEP when b_out is high, plus MEMORY times the
# previous cycle's b_out, so the static high period is LOW + STEP + MEMORY
# and every figure of a pattern follows by hand. The last bit stands before
# the first, as in a pattern that has run for a while.
namespace eval pattern_test {
    variable low     20.4e-6
    variable step    1.6e-6
    variable memory  16e-9
    variable edge    1e-9
    variable delay   10e-9
}

proc pattern_test::periods {bits memory} {
    variable low
    variable step
    set previous [lindex $bits end]
    set result {}
    foreach bit $bits {
        lappend result [expr {$low + $step * $bit + $memory * $previous}]
        set previous $bit
    }
    return $result
}

proc pattern_test::cycles {bits periods {start 0.0}} {
    set result {}
    foreach bit $bits period $periods {
        set end [expr {$start + $period}]
        lappend result [list $start $end $bit]
        set start $end
    }
    return $result
}

proc pattern_test::repeat {bits count} {
    return [split [string repeat $bits $count] ""]
}

proc pattern_test::step_bits {} {
    return [concat [lrepeat 30 1] [lrepeat 30 0]]
}

# Expected %FS of a deviation against the static periods of the model.
proc pattern_test::pct {deviation memory} {
    variable step
    return [expr {$deviation / ($step + $memory) / 0.006}]
}

proc pattern_test::reference {memory} {
    set bits [step_bits]
    return [pattern::reference [cycles $bits [periods $bits $memory]] 0.0 100e-6 20]
}

proc pattern_test::rows {bits count memory {pattern ""}} {
    if {$pattern eq ""} {
        set pattern $bits
    }
    set list [repeat $bits $count]
    return [pattern::pattern_rows [reference $memory] [cycles $list [periods $list $memory]] $pattern]
}

proc pattern_test::column {rows key} {
    return [lmap row $rows {dict get $row $key}]
}

# A waveform file of time, v(dtap), v(bout) and v(run) at 1 V: RUN rises at
# 1 us, the first tap edge comes at 2 us, and b_out takes each cycle's bit
# DELAY after the cycle's rising edge.
proc pattern_test::write_waveform {path bits periods {delay ""}} {
    variable edge
    if {$delay eq ""} {
        set delay $pattern_test::delay
    }
    set first [lindex $bits 0]
    set rows [list [list 0.0 0.0 $first 0.0] [list 0.9e-6 0.0 $first 0.0] [list 1.1e-6 0.0 $first 1.0]]
    set start 2e-6
    set previous [lindex $bits 0]
    foreach bit $bits period $periods {
        set half [expr {$start + $period / 2}]
        lappend rows [list [expr {$start - $edge}] 0.0 $previous 1.0] \
            [list [expr {$start + $edge}] 1.0 $previous 1.0] \
            [list [expr {$start + $delay - $edge / 2}] 1.0 $previous 1.0] \
            [list [expr {$start + $delay + $edge / 2}] 1.0 $bit 1.0] \
            [list [expr {$half - $edge}] 1.0 $bit 1.0] \
            [list [expr {$half + $edge}] 0.0 $bit 1.0]
        set previous $bit
        set start [expr {$start + $period}]
    }
    lappend rows [list [expr {$start - $edge}] 0.0 $previous 1.0] [list [expr {$start + $edge}] 1.0 $previous 1.0] \
        [list [expr {$start + 1e-6}] 1.0 $previous 1.0]
    set channel [open $path w]
    puts $channel "time v(dtap) v(bout) v(run)"
    foreach row [lsort -real -index 0 $rows] {
        puts $channel [join [lmap value $row {format %.14e $value}] " "]
    }
    close $channel
}

# A run list beside its waveforms for a model with MEMORY: the step run and
# the alternating pattern.
proc pattern_test::write_runs {name memory {alternating_delay ""}} {
    set step [step_bits]
    write_waveform [build_file ${name}_step.txt] $step [periods $step $memory]
    set bits [repeat 10 30]
    write_waveform [build_file ${name}_alternating.txt] $bits [periods $bits $memory] $alternating_delay
    set path [build_file ${name}_runs.txt]
    set channel [open $path w]
    puts $channel "corner tt\nvdd 1.0\ntemp 27\nco 256\ncm 64\nsco 5.75e-12\nsettle 100e-6\nstatic 10"
    puts $channel "run step step kit ${name}_step.txt 1"
    puts $channel "run alternating 10 standin ${name}_alternating.txt 1"
    close $channel
    return $path
}

# --------------------------------------------------------------------------
# Patterns
# --------------------------------------------------------------------------

check pattern_since {
    equal [pattern::since 10] {1 1}
    equal [pattern::since 1000] {1 1 2 3}
    equal [pattern::since 1100] {1 2 1 2}
    equal [pattern::since 0111] {1 1 2 3}
}

check pattern_align {
    equal [pattern::align {0 0 0 1 0 0 0 1} 1000] 1
    equal [pattern::align {1 0 0 0 1 0 0 0} 1000] 0
    equal [pattern::align {0 1 0 1} 10] 1
}

expect_error pattern_align_wrong_label {
    pattern::align {1 0 1 0 1 0 1 0} 1000
} {*does not follow pattern 1000*}

expect_error pattern_bits_self_repeating {
    pattern::check_bits 1010
} {*repeats within itself*}

expect_error pattern_bits_one_value {
    pattern::check_bits 111
} {*one b_out value*}

# --------------------------------------------------------------------------
# Static periods and the step response
# --------------------------------------------------------------------------

check pattern_reference {
    set reference [pattern_test::reference $pattern_test::memory]
    near [dict get $reference high mean] [expr {20.4e-6 + 1.6e-6 + 16e-9}] 1e-15
    near [dict get $reference low mean] 20.4e-6 1e-15
    equal [dict get $reference high n] 20
    equal [dict get $reference low n] 20
    near [pattern::cm_step $reference] 1.616e-6 1e-15

    # the first low cycle carries the memory, the rest of the step response not
    set response [dict get $reference response]
    equal [llength $response] 5
    near [expr {[lindex $response 0] - 20.4e-6}] 16e-9 1e-15
    near [expr {[lindex $response 1] - 20.4e-6}] 0.0 1e-15
}

check pattern_step_rows {
    set rows [pattern::step_rows [pattern_test::reference 16e-9]]
    near [dict get [lindex $rows 0] pct] [pattern_test::pct 16e-9 16e-9] 1e-6
    equal [dict get [lindex $rows 0] since] 1
    equal [pattern::reach $rows 0.1] 1
}

expect_error pattern_reference_two_steps {
    set bits [concat [lrepeat 30 1] [lrepeat 10 0] [lrepeat 5 1] [lrepeat 20 0]]
    pattern::reference [pattern_test::cycles $bits [pattern_test::periods $bits 0]] 0.0 100e-6 10
} {*rises again*}

expect_error pattern_reference_short {
    set bits [concat [lrepeat 30 1] [lrepeat 8 0]]
    pattern::reference [pattern_test::cycles $bits [pattern_test::periods $bits 0]] 0.0 100e-6 10
} {*low cycles*need 10*}

expect_error pattern_reference_swapped_levels {
    set bits [pattern_test::step_bits]
    set cycles [pattern_test::cycles $bits [lreverse [pattern_test::periods $bits 0]]]
    pattern::reference $cycles 0.0 100e-6 20
} {*does not exceed*}

# --------------------------------------------------------------------------
# Deviations from the static periods
# --------------------------------------------------------------------------

# The memory of 16 ns shortens the high cycle and lengthens the low one of
# the alternating pattern by 16 ns against the static periods, 1.65 %FS.
check pattern_alternating_memory {
    set rows [pattern_test::rows 10 40 16e-9]
    set expected [pattern_test::pct 16e-9 16e-9]
    near $expected 1.650165 1e-5
    equal [pattern_test::column $rows bit] {1 0}
    near_list [pattern_test::column $rows pct] [list [expr {-$expected}] $expected] 1e-6
    near [pattern::mean_pct $rows] 0.0 1e-6
    equal [pattern_test::column $rows n] {40 40}
}

check pattern_alternating_sign {
    set rows [pattern_test::rows 10 40 -16e-9]
    set expected [pattern_test::pct -16e-9 -16e-9]
    near_list [pattern_test::column $rows pct] [list [expr {-$expected}] $expected] 1e-6
    truth {[dict get [lindex $rows 0] pct] > 1.6}
}

check pattern_alternating_none {
    set rows [pattern_test::rows 10 40 0]
    near_list [pattern_test::column $rows pct] {0 0} 1e-6
    equal [pattern::reach $rows 0.1] 0
}

check pattern_one_in_four {
    set rows [pattern_test::rows 1000 20 16e-9]
    set expected [pattern_test::pct 16e-9 16e-9]
    near_list [pattern_test::column $rows pct] [list [expr {-$expected}] $expected 0 0] 1e-6
    equal [pattern_test::column $rows since] {1 1 2 3}
    equal [pattern::reach $rows 0.1] 1
    near [expr {abs([dict get [pattern::worst $rows] pct])}] $expected 1e-6
}

# Bits one cycle late against their periods give the other level's period
# to every place, far from the injected 1.65 %FS.
check pattern_bits_swapped {
    set list [pattern_test::repeat 10 40]
    set periods [pattern_test::periods $list 16e-9]
    set late [concat [lrange $list 1 end] [lindex $list 0]]
    set rows [pattern::pattern_rows [pattern_test::reference 16e-9] [pattern_test::cycles $late $periods] 10]
    set figure [dict get [pattern::worst $rows] pct]
    truth {abs(abs($figure) - 1.650165) > 10} "swapped bits gave $figure %FS"
}

expect_error pattern_label_swapped {
    pattern_test::rows 10 40 16e-9 1000
} {*does not follow pattern 1000*}

expect_error pattern_label_swapped_back {
    pattern_test::rows 1000 20 16e-9 10
} {*does not follow pattern 10*}

# Periods of +3 and -3 ns by turns at one place: sigma is 3 ns x sqrt(4/3)
# over 4 values, and the static windows add nothing.
check pattern_floor {
    set list [pattern_test::repeat 10 4]
    set periods [pattern_test::periods $list 0]
    foreach k {0 2 4 6} sign {1 -1 1 -1} {
        lset periods $k [expr {[lindex $periods $k] + $sign * 3e-9}]
    }
    set rows [pattern::pattern_rows [pattern_test::reference 0] [pattern_test::cycles $list $periods] 10]
    set expected [expr {3e-9 * sqrt(4.0 / 3) / 2 / 1.6e-6 / 0.006}]
    near [dict get [lindex $rows 0] floor] $expected 1e-9
    near [dict get [lindex $rows 1] floor] 0.0 1e-9
    near [pattern::largest_floor $rows] $expected 1e-9
}

# A step response of 4, 2 and 1 is the kernel 2, 1 and 1 cycles back.
check pattern_predict {
    near_list [pattern::predict {4 2 1} 10] {-3 3} 1e-12
    near_list [pattern::predict {4 2 1} 1000] {-4 2 1 1} 1e-12
    near_list [pattern::predict {4 2 1} 0111] {4 -2 -1 -1} 1e-12
}

check pattern_predicted_rows {
    set rows [pattern_test::rows 1000 20 16e-9]
    near_list [pattern_test::column $rows predicted] [pattern_test::column $rows pct] 1e-6
    near [pattern::model_miss $rows] 0.0 1e-6
    set expected [pattern_test::pct 16e-9 16e-9]
    set rows [list [dict create pct $expected predicted 0.0] [dict create pct 0.0 predicted -0.5]]
    near [pattern::model_miss $rows] $expected 1e-9
    near [pattern::model_miss [lreverse $rows]] $expected 1e-9
}

check pattern_worst_both_orders {
    set rows [list [dict create pct 0.3] [dict create pct -0.5] [dict create pct 0.2]]
    near [dict get [pattern::worst $rows] pct] -0.5 1e-12
    near [dict get [pattern::worst [lreverse $rows]] pct] -0.5 1e-12
    set rows [list [dict create pct 0.5] [dict create pct -0.2]]
    near [dict get [pattern::worst $rows] pct] 0.5 1e-12
    near [dict get [pattern::worst [lreverse $rows]] pct] 0.5 1e-12
}

check pattern_reach_both_orders {
    set rows [list [dict create since 1 pct 2.0] [dict create since 3 pct -0.3] [dict create since 2 pct 0.05]]
    equal [pattern::reach $rows 0.1] 3
    equal [pattern::reach [lreverse $rows] 0.1] 3
}

check pattern_decay {
    lassign [pattern::decay {16 8 4 2 1 0.4} 0.5] ratio used
    near $ratio 0.5 1e-9
    equal $used 5
    lassign [pattern::decay {-9 -3 -1 0.5} 0.1] ratio used
    near $ratio [expr {1.0 / 3}] 1e-9
    equal $used 3
}

expect_error pattern_decay_short {
    pattern::decay {16 0.1 4} 0.5
} {*a decay needs 3*}

# --------------------------------------------------------------------------
# Waveforms and run lists
# --------------------------------------------------------------------------

check pattern_runs_memory {
    set path [pattern_test::write_runs pattern_memory 16e-9]
    set result [pattern::measure $path]
    set rows [dict get $result patterns alternating]
    set expected [pattern_test::pct 16e-9 16e-9]
    near_list [pattern_test::column $rows pct] [list [expr {-$expected}] $expected] 1e-4
    near [dict get [lindex [dict get $result step] 0] pct] $expected 1e-4
    set channel [open [build_file pattern_memory_report.txt] w]
    pattern::report $path $channel
    close $channel
    set text [read [set channel [open [build_file pattern_memory_report.txt]]]][close $channel]
    truth {[regexp {pattern memory, largest: ([-+0-9.]+) %FS \((\S+),} $text -> figure run]} "no summary line"
    near [expr {abs($figure)}] 1.650 1e-3
}

check pattern_runs_none {
    set result [pattern::measure [pattern_test::write_runs pattern_none 0]]
    near_list [pattern_test::column [dict get $result patterns alternating] pct] {0 0} 1e-4
}

expect_error pattern_runs_late_bout {
    pattern::measure [pattern_test::write_runs pattern_late 16e-9 5e-6]
} {*away from a rising DCO edge*}

expect_error pattern_runs_missing_file {
    pattern::measure [case_file pattern_missing_runs.txt]
} {*pattern_absent.txt*missing*}

expect_error pattern_runs_garbled_file {
    pattern::measure [case_file pattern_garbled_runs.txt]
} {*not a number*}

expect_error pattern_runs_no_step {
    pattern::measure [case_file pattern_no_step.txt]
} {*0 step runs*}

expect_error pattern_runs_missing_key {
    pattern::measure [case_file pattern_no_settle.txt]
} {*no settle given*}

expect_error pattern_runs_missing_list {
    pattern::measure [case_file pattern_nothing_here.txt]
} {*run list*missing*}

expect_error pattern_command_fails {
    exec tclsh [file join $::repo_root tcl pattern.tcl] [case_file pattern_missing_runs.txt]
} {*pattern_absent.txt*}
