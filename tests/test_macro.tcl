# ==========================================================================
# test_macro.tcl: ring-only periods and loop figures of the benches
# ==========================================================================

source [file join $::repo_root benches macro.tcl]

namespace eval macro_test {}

# A square wave of PERIOD before T_STEP and PERIOD_AFTER from then on, and the
# times of its rising edges, sampled with 1 ns edges.
# PERIOD_EARLY, when given, runs before T_EARLY, and PERIOD_LATE from T_LATE on.
proc macro_test::square {stop period period_after t_step {period_late ""} {t_late Inf} {period_early ""} {t_early 0}} {
    if {$period_late eq ""} {
        set period_late $period_after
    }
    set edges {}
    set t 5e-6
    while {$t < $stop} {
        lappend edges $t
        if {$period_early ne "" && $t < $t_early} {
            set step $period_early
        } elseif {$t < $t_step} {
            set step $period
        } elseif {$t < $t_late} {
            set step $period_after
        } else {
            set step $period_late
        }
        set t [expr {$t + $step}]
    }
    return $edges
}

proc macro_test::level {edges half t} {
    foreach edge $edges {
        if {$t >= $edge - 0.5e-9 && $t < $edge + $half - 0.5e-9} {
            return 1.0
        }
    }
    return 0.0
}

# Writes a ring-only record: RUN rises at 0.1 ms, the DCO runs at DCO_LOW
# before T_BOUT and DCO_HIGH after it, the SCO at SCO_PERIOD throughout.
proc macro_test::ring_record {name dco_low dco_high sco_period t_bout stop {dco_late ""} {t_late Inf} {dco_early ""} {t_early 0}} {
    set dco [square $stop $dco_low $dco_high $t_bout $dco_late $t_late $dco_early $t_early]
    set sco [square $stop $sco_period $sco_period $t_bout]
    set times {}
    foreach edge [concat $dco $sco] {
        foreach offset {-1e-9 0 2e-6 2.001e-6} {
            lappend times [expr {$edge + $offset}]
        }
    }
    lappend times 0 1e-4 1.00001e-4 $stop
    set rounded {}
    foreach t $times {
        lappend rounded [format %.12e $t]
    }
    set times [lsort -real -unique $rounded]
    set path [build_file $name]
    set channel [open $path w]
    puts $channel " time v(stap) v(dtap) v(run)"
    foreach t $times {
        if {$t < 0 || $t > $stop} {
            continue
        }
        puts $channel [format " %s %g %g %g" $t [level $sco 2e-6 $t] [level $dco 2e-6 $t] [expr {$t > 1e-4 ? 1.0 : 0.0}]]
    }
    close $channel
    return $path
}

check macro_ring_periods_known {
    set file [macro_test::ring_record rings_known.txt 20e-6 24e-6 21e-6 1.3e-3 1.75e-3]
    set periods [macro::ring_periods $file 1.3e-3]
    near [dict get $periods t0_period] 20e-6 0.01e-6
    near [dict get $periods t1_period] 24e-6 0.01e-6
    near [dict get $periods sco_period] 21e-6 0.01e-6
}

check macro_ring_periods_high_above_low {
    # A Cm step of the wrong sign reads as such, and is not swapped.
    set file [macro_test::ring_record rings_swapped.txt 24e-6 20e-6 21e-6 1.3e-3 1.75e-3]
    set periods [macro::ring_periods $file 1.3e-3]
    near [dict get $periods t0_period] 24e-6 0.01e-6
    near [dict get $periods t1_period] 20e-6 0.01e-6
}

check macro_ring_periods_settling {
    # 21 us until 0.7 ms after RUN and then 20 us; 23 us for 0.25 ms after the step, then 24 us
    set file [macro_test::ring_record rings_settling.txt 20e-6 23e-6 21e-6 1.3e-3 1.75e-3 24e-6 1.55e-3 21e-6 0.8e-3]
    set periods [macro::ring_periods $file 1.3e-3]
    near [dict get $periods t1_period] 24e-6 0.01e-6
    near [dict get $periods t0_period] 20e-6 0.01e-6
}

expect_error macro_ring_periods_no_settled_high {
    # the run ends before the lines settle after the step
    set file [macro_test::ring_record rings_no_high.txt 20e-6 24e-6 21e-6 1.3e-3 1.5e-3]
    macro::ring_periods $file 1.3e-3
} "*too few DCO cycles after b_out rises*"

expect_error macro_ring_periods_short {
    # b_out steps too soon after RUN for a settled window.
    set file [macro_test::ring_record rings_short.txt 20e-6 24e-6 21e-6 0.90e-3 1.75e-3]
    macro::ring_periods $file 0.90e-3
} "*periods between*"

expect_error macro_ring_periods_missing {
    macro::ring_periods [build_file no_such_record.txt] 0.75e-3
} "*missing*"

expect_error macro_analysis_times_garbled {
    set path [build_file garbled_run.log]
    set channel [open $path w]
    puts $channel "Transient analysis time = 12.x"
    close $channel
    macro::analysis_times $path
}

check macro_analysis_times_known {
    set path [build_file two_runs.log]
    set channel [open $path w]
    puts $channel "Transient analysis time = 12.5\nother line\nTransient analysis time = 30"
    close $channel
    near_list [macro::analysis_times $path] {12.5 30} 1e-12
}
