# ==========================================================================
# test_measure.tcl: tests of the waveform measurement library
# ==========================================================================

source [file join $::repo_root tcl measure.tcl]

# --------------------------------------------------------------------------
# Synthetic DCO record
# --------------------------------------------------------------------------

namespace eval measure_test {
    variable pattern      {0 0 0 1}
    variable repeats      6
    variable period_low   10e-6
    variable period_high  14e-6
    variable first_rise   3e-6
    variable edge         100e-9
    variable bout_delay   1e-6
}

proc measure_test::pwl {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} {
        return $previous_v
    }
    foreach {pt pv} [lrange $points 2 end] {
        if {$t <= $pt} {
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

# CLK rises at each cycle start and falls at mid-cycle. b_out takes the cycle's bit
# a microsecond after the rise and starts high, so a read on the wrong edge shows.
proc measure_test::write_clock {} {
    variable pattern
    variable repeats
    variable period_low
    variable period_high
    variable first_rise
    variable edge
    variable bout_delay

    set half [expr {$edge / 2}]
    set clk  [list 0.0 0.0]
    set bout [list 0.0 1.0]
    set starts {}
    set bits {}
    set start $first_rise
    set previous_bit 1
    for {set k 0} {$k < $repeats} {incr k} {
        foreach bit $pattern {
            set period [expr {$bit ? $period_high : $period_low}]
            lappend starts $start
            lappend bits $bit
            set fall [expr {$start + $period / 2}]
            lappend clk [expr {$start - $half}] 0.0 [expr {$start + $half}] 1.0 \
                [expr {$fall - $half}] 1.0 [expr {$fall + $half}] 0.0
            set change [expr {$start + $bout_delay}]
            lappend bout [expr {$change - $half}] $previous_bit [expr {$change + $half}] $bit
            set previous_bit $bit
            set start [expr {$start + $period}]
        }
    }
    lappend starts $start
    lappend clk [expr {$start - $half}] 0.0 [expr {$start + $half}] 1.0 \
        [expr {$start + 4e-6 - $half}] 1.0 [expr {$start + 4e-6 + $half}] 0.0
    set stop [expr {$start + 6e-6}]

    # uneven steps, with every corner of both waveforms on the grid
    set times {}
    foreach {t v} [concat $clk $bout] {
        lappend times $t
    }
    set t 0.0
    set index 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + ($index % 2 ? 1.13e-6 : 0.37e-6)}]
        incr index
    }
    lappend times $stop
    set times [lsort -real -unique $times]

    set path [build_file measure_clock.txt]
    set channel [open $path w]
    puts $channel " time            v(clk)          v(bout)"
    foreach t $times {
        puts $channel [format " %.12e  %.12e  %.12e" $t [pwl $clk $t] [pwl $bout $t]]
    }
    close $channel
    return [list $path $starts $bits]
}

lassign [measure_test::write_clock] measure_test::clock_file measure_test::starts measure_test::bits

proc measure_test::clock_cycles {} {
    variable clock_file
    set table [measure::read_table $clock_file]
    set time [measure::column $table time]
    return [measure::dco_cycles $time [measure::column $table v(clk)] [measure::column $table v(bout)] 0.5]
}

# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

check measure_read_uneven {
    set table [measure::read_table [case_file measure_uneven.txt]]
    equal [dict keys $table] {time v(x) i(vdda)}
    near_list [measure::column $table time] {0 1e-6 3e-6 4e-6} 1e-18
    near_list [measure::column $table v(x)] {0 2 2 0} 1e-12
    near_list [measure::column $table i(vdda)] {-1e-6 -1e-6 -1e-6 -5e-6} 1e-18
}

expect_error measure_read_missing {
    measure::read_table [case_file measure_absent.txt]
} {*missing*}

expect_error measure_read_empty {
    measure::read_table [case_file measure_empty.txt]
} {*empty*}

expect_error measure_read_header_only {
    measure::read_table [case_file measure_header_only.txt]
} {*0 data rows*}

expect_error measure_read_one_row {
    measure::read_table [case_file measure_one_row.txt]
} {*1 data rows*}

expect_error measure_read_garbled {
    measure::read_table [case_file measure_garbled.txt]
} {*line 3*not a number*}

expect_error measure_read_nan {
    measure::read_table [case_file measure_nan.txt]
} {*not a number*}

expect_error measure_read_ragged {
    measure::read_table [case_file measure_ragged.txt]
} {*line 3: 2 fields for 3*}

expect_error measure_read_duplicate {
    measure::read_table [case_file measure_duplicate.txt]
} {*duplicate*}

expect_error measure_read_time_repeat {
    measure::read_table [case_file measure_time_repeat.txt]
} {*not strictly increasing*}

expect_error measure_read_time_backwards {
    measure::read_table [case_file measure_time_backwards.txt]
} {*not strictly increasing*}

expect_error measure_read_no_time {
    measure::read_table [case_file measure_no_time.txt]
} {*must be time*}

expect_error measure_column_absent {
    measure::column [measure::read_table [case_file measure_uneven.txt]] v(y)
} {*no vector*}

# --------------------------------------------------------------------------
# Crossings and interpolation
# --------------------------------------------------------------------------

set measure_test::triangle_time   {0 1e-6 2e-6 3e-6 4e-6}
set measure_test::triangle_values {0 2 0 2 0}

check measure_crossings_rise {
    near_list [measure::crossings $::measure_test::triangle_time $::measure_test::triangle_values 0.5 rise] \
        {0.25e-6 2.25e-6} 1e-18
    near_list [measure::crossings $::measure_test::triangle_time $::measure_test::triangle_values 1.5 rise] \
        {0.75e-6 2.75e-6} 1e-18
}

check measure_crossings_fall {
    near_list [measure::crossings $::measure_test::triangle_time $::measure_test::triangle_values 0.5 fall] \
        {1.75e-6 3.75e-6} 1e-18
}

expect_error measure_crossings_bad_edge {
    measure::crossings $::measure_test::triangle_time $::measure_test::triangle_values 0.5 up
} {*rise or fall*}

expect_error measure_crossings_unequal {
    measure::crossings $::measure_test::triangle_time {0 2 0 2} 0.5 rise
} {*4 samples against 5*}

check measure_value_at {
    near [measure::value_at $::measure_test::triangle_time $::measure_test::triangle_values 0.3e-6] 0.6 1e-12
    near [measure::value_at $::measure_test::triangle_time $::measure_test::triangle_values 1.25e-6] 1.5 1e-12
    near [measure::value_at $::measure_test::triangle_time $::measure_test::triangle_values 4e-6] 0.0 1e-12
}

expect_error measure_value_at_before {
    measure::value_at $::measure_test::triangle_time $::measure_test::triangle_values -1e-9
} {*outside*}

expect_error measure_value_at_after {
    measure::value_at $::measure_test::triangle_time $::measure_test::triangle_values 4.001e-6
} {*outside*}

# --------------------------------------------------------------------------
# DCO cycles
# --------------------------------------------------------------------------

check measure_cycle_starts {
    set cycles [measure_test::clock_cycles]
    equal [llength $cycles] 24
    set starts {}
    foreach cycle $cycles {
        lappend starts [lindex $cycle 0]
    }
    near_list $starts [lrange $::measure_test::starts 0 end-1] 1e-15
    near [lindex $cycles end 1] [lindex $::measure_test::starts end] 1e-15
}

check measure_cycle_bits {
    equal [measure::bits [measure_test::clock_cycles]] $::measure_test::bits
}

check measure_cycle_periods {
    set periods [measure::classify_periods [measure_test::clock_cycles]]
    equal [llength [dict get $periods 0]] 18
    equal [llength [dict get $periods 1]] 6
    near_list [dict get $periods 0] [lrepeat 18 10e-6] 1e-15
    near_list [dict get $periods 1] [lrepeat 6 14e-6] 1e-15
    near_list [lrange [measure::periods [measure_test::clock_cycles]] 0 3] {10e-6 10e-6 10e-6 14e-6} 1e-15
}

# b_out is high for 14 of every 44 us, so its time average sits near 0.31 against a counted duty of 0.25.
check measure_cycle_duty_not_time_weighted {
    set cycles [measure_test::clock_cycles]
    near [measure::duty [measure::bits $cycles] 0 24] 0.25 1e-12
    set table [measure::read_table $::measure_test::clock_file]
    set time_weighted [measure::average [measure::column $table time] [measure::column $table v(bout)] \
        [lindex $cycles 0 0] [lindex $cycles end 1]]
    truth {$time_weighted > 0.3} "time-weighted b_out $time_weighted"
}

check measure_cycle_mean_period {
    set cycles [measure_test::clock_cycles]
    near [measure::mean_period $cycles 0 24] 11e-6 1e-15
    near [measure::mean_period $cycles 1 3] [expr {34e-6 / 3}] 1e-15
    near [measure::mean_period $cycles 3 1] 14e-6 1e-15
}

expect_error measure_cycles_flat_clock {
    measure::dco_cycles {0 1 2 3} {0 1 1 1} {0 0 0 0} 0.5
} {*1 rising edges*}

# CLK only touches the level at 1 s, so that cycle has its falling crossing on its own start.
expect_error measure_cycles_no_fall {
    measure::dco_cycles {0 1 2 3 4 5} {0 0.5 0 1 0 1} {0 0 0 0 0 0} 0.5
} {*no falling CLK edge*}

expect_error measure_cycles_unequal {
    measure::dco_cycles {0 1 2 3} {0 1 0 1} {0 0 0} 0.5
} {*BOUT*}

expect_error measure_bits_malformed {
    measure::bits {{1e-6 2e-6 1} {2e-6 3e-6}}
} {*start end bit*}

expect_error measure_periods_reversed {
    measure::periods {{2e-6 1e-6 0}}
} {*does not end after*}

expect_error measure_classify_bad_bit {
    measure::classify_periods {{1e-6 2e-6 2}}
} {*0 or 1*}

# --------------------------------------------------------------------------
# Duty, lock and conversion time
# --------------------------------------------------------------------------

check measure_duty_windows {
    set bits {0 0 0 1 0 0 0 1}
    near [measure::duty $bits 0 4] 0.25 1e-12
    near [measure::duty $bits 3 1] 1.0 1e-12
    near [measure::duty $bits 0 3] 0.0 1e-12
    near [measure::duty $bits 3 5] 0.4 1e-12
}

expect_error measure_duty_short {
    measure::duty {0 0 0 1 0 0 0 1} 5 4
} {*needs 9*}

expect_error measure_duty_bad_bit {
    measure::duty {0 0 0.5 1} 0 4
} {*0 or 1*}

expect_error measure_mean_period_short {
    measure::mean_period {{0 1e-6 0} {1e-6 2e-6 1}} 1 2
} {*needs 3*}

# Windows of 4 from cycles 3 and 4 hold only zeros, so lock is at cycle 5.
check measure_lock_known {
    equal [measure::lock_cycle {0 1 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1} 4] 5
}

check measure_lock_from_start {
    equal [measure::lock_cycle {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1} 4] 1
}

check measure_lock_never {
    equal [measure::lock_cycle [lrepeat 20 0] 4] 18
    equal [measure::lock_cycle [lrepeat 20 1] 4] 18
}

check measure_lock_lost_at_end {
    equal [measure::lock_cycle {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0} 4] 18
}

expect_error measure_lock_short {
    measure::lock_cycle {0 1 0} 4
} {*at least 4 bits*}

expect_error measure_lock_bad_bit {
    measure::lock_cycle {0 1 2 1 0} 4
} {*0 or 1*}

check measure_conversion_ms {
    near [measure::conversion_ms 11e-6] 11.264 1e-9
    near [measure::conversion_ms 20e-6] 20.48 1e-9
}

expect_error measure_conversion_ms_negative {
    measure::conversion_ms -20e-6
} {*positive*}

# --------------------------------------------------------------------------
# Averages and power
# --------------------------------------------------------------------------

# A plain mean of the four samples would give 1.0.
check measure_average_uneven {
    set table [measure::read_table [case_file measure_uneven.txt]]
    set time [measure::column $table time]
    set v [measure::column $table v(x)]
    near [measure::average $time $v 0 4e-6] 1.5 1e-12
    near [measure::average $time $v 0.5e-6 3.5e-6] [expr {5.5 / 3}] 1e-12
    near [measure::average $time $v 1.5e-6 2.5e-6] 2.0 1e-12
}

expect_error measure_average_reversed {
    measure::average {0 1e-6 2e-6} {0 1 2} 1.5e-6 0.5e-6
} {*must come before*}

expect_error measure_average_outside {
    measure::average {0 1e-6 2e-6} {0 1 2} 0.5e-6 2.5e-6
} {*outside*}

# The current falls from -1 to -5 uA over the last microsecond, which a plain mean would weight as half.
check measure_supply_power_scalar {
    set table [measure::read_table [case_file measure_uneven.txt]]
    set time [measure::column $table time]
    near [measure::supply_power $time 1.2 [measure::column $table i(vdda)] 0 4e-6] 1.8e-6 1e-15
}

check measure_supply_power_list {
    set table [measure::read_table [case_file measure_uneven.txt]]
    set time [measure::column $table time]
    near [measure::supply_power $time {1.0 1.0 1.2 1.2} [measure::column $table i(vdda)] 0 4e-6] 1.7e-6 1e-15
}

check measure_supply_power_sign {
    near [measure::supply_power {0 1e-6} 1.0 {2e-6 2e-6} 0 1e-6] -2e-6 1e-15
}

expect_error measure_supply_power_ragged_volts {
    measure::supply_power {0 1e-6 2e-6} {1.0 1.0} {-1e-6 -1e-6 -1e-6} 0 2e-6
} {*VOLTS*}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

check measure_err_pct_ends {
    near [measure::err_pct 0.2 5.0e-12] 0.0 1e-9
    near [measure::err_pct 0.206 5.0e-12] 1.0 1e-9
    near [measure::err_pct 0.8 6.5e-12] 0.0 1e-9
    near [measure::err_pct 0.788 6.5e-12] -2.0 1e-9
    near [measure::err_pct 0.5 5.75e-12] 0.0 1e-9
}

expect_error measure_err_pct_picofarads {
    measure::err_pct 0.2 5.0
} {*farads*}

expect_error measure_err_pct_bad_duty {
    measure::err_pct 1.2 5.0e-12
} {*0 to 1*}

check measure_largest_both_orders {
    near [measure::largest {3 5}] 5 0
    near [measure::largest {5 3}] 5 0
    near [measure::largest {-3 -5}] -3 0
}

check measure_largest_abs_both_orders {
    near [measure::largest_abs {-4 3}] -4 0
    near [measure::largest_abs {3 -4}] -4 0
    near [measure::largest_abs {4 -3}] 4 0
    near [measure::largest_abs {-3 4}] 4 0
}

expect_error measure_largest_empty {
    measure::largest {}
} {*empty*}

expect_error measure_largest_abs_empty {
    measure::largest_abs {}
} {*empty*}

expect_error measure_largest_garbled {
    measure::largest {1 two 3}
} {*not a finite number*}

proc measure_test::printed {name value} {
    variable captured {}
    rename ::puts ::measure_test::real_puts
    try {
        proc ::puts {args} {
            lappend ::measure_test::captured [lindex $args end]
        }
        measure::print $name $value
    } finally {
        rename ::puts {}
        rename ::measure_test::real_puts ::puts
    }
    return $captured
}

check measure_print_format {
    equal [measure_test::printed duty_low 0.2003418] [list "duty_low = 0.200342"]
    equal [measure_test::printed core_uw 1.37] [list "core_uw = 1.37"]
}

expect_error measure_print_nan {
    measure::print duty_low NaN
} {*finite*}

expect_error measure_print_inf {
    measure::print duty_low Inf
} {*finite*}

expect_error measure_print_text {
    measure::print duty_low abc
} {*finite*}

# --------------------------------------------------------------------------
# Phase detector timing
# --------------------------------------------------------------------------

# CLK rises at 1, 3 and 5 us; b_out changes 50 ns after the first two edges
# and then 400 ns after the third.
proc pd_case {} {
    set time {0 1.0e-6 1.001e-6 1.05e-6 1.051e-6 2.0e-6 2.001e-6 3.0e-6 3.001e-6 3.05e-6 3.051e-6
              4.0e-6 4.001e-6 5.0e-6 5.001e-6 5.4e-6 5.401e-6 6.0e-6}
    set clk  {0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1}
    set bout {0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 1}
    return [list $time $clk $bout]
}

check measure_late_changes_known {
    lassign [pd_case] time clk bout
    equal [measure::late_changes $time $clk $bout 0.5 0.5 100e-9] 1
}

check measure_late_changes_limit {
    lassign [pd_case] time clk bout
    equal [measure::late_changes $time $clk $bout 0.5 0.5 500e-9] 0
    equal [measure::late_changes $time $clk $bout 0.5 0.5 10e-9] 3
}

check measure_late_changes_swapped_edge {
    # Taken on the falling CLK edge, every change is late.
    lassign [pd_case] time clk bout
    set inverted {}
    foreach value $clk {
        lappend inverted [expr {1 - $value}]
    }
    equal [measure::late_changes $time $inverted $bout 0.5 0.5 100e-9] 3
}

check measure_late_changes_before_clock {
    equal [measure::late_changes {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6} {0 0 0 0 1 1} {0 0 1 1 1 1} 0.5 0.5 100e-9] 1
}

check measure_late_changes_nearest_edge {
    # b_out crosses 0.25 and 0.2 ns before a slow clock edge does
    set clk  {0 0 0 0 1 1 0 0 0 0 1 1}
    set bout {0 0 0 1 1 1 1 1 0 0 0 0}
    set time {0 1e-6 1.0001e-6 1.0004e-6 1.0006e-6 2e-6 2.0001e-6 2.2998e-6 2.2999e-6 2.3e-6 2.3001e-6 3e-6}
    equal [measure::late_changes $time $clk $bout 0.5 0.5 100e-9] 0

    # the fall now comes 200 ns before the second edge
    set time {0 1e-6 1.0001e-6 1.0004e-6 1.0006e-6 2e-6 2.0001e-6 2.1e-6 2.1001e-6 2.3e-6 2.3001e-6 3e-6}
    equal [measure::late_changes $time $clk $bout 0.5 0.5 100e-9] 1
}

expect_error measure_late_changes_no_clock {
    measure::late_changes {0 1e-6 2e-6} {0 0 0} {0 1 1} 0.5 0.5 100e-9
} "*no rising edge*"

expect_error measure_late_changes_garbled {
    measure::late_changes {0 1e-6 2e-6} {0 x 1} {0 1 1} 0.5 0.5 100e-9
}

expect_error measure_late_changes_unequal {
    measure::late_changes {0 1e-6 2e-6} {0 1 1} {0 1} 0.5 0.5 100e-9
}

check measure_rail_distance_known {
    # Node 1 is 1 mV and then -3 mV off the rail at the two changes.
    set time {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6}
    set node {0.001 0.001 0.001 -0.003 -0.003 0.5}
    set bout {0 0 1 1 0 0}
    near [measure::rail_distance $time $node $bout 0.5 0 3e-6] 0.003 1e-9
}

check measure_rail_distance_window {
    # The change at 2 us lies outside a window that ends at 1.5 us.
    set time {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6}
    set node {0.001 0.001 0.001 -0.003 -0.003 0.5}
    set bout {0 0 1 1 0 0}
    near [measure::rail_distance $time $node $bout 0.5 0 1.5e-6] 0.001 1e-9
}

check measure_rail_distance_order {
    # The worst is found whichever change carries it.
    set time {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6}
    set bout {0 0 1 1 0 0}
    near [measure::rail_distance $time {0.004 0.004 0.004 0.001 0.001 0.5} $bout 0.5 0 3e-6] 0.004 1e-9
    near [measure::rail_distance $time {0.001 0.001 0.001 0.004 0.004 0.5} $bout 0.5 0 3e-6] 0.004 1e-9
}

expect_error measure_rail_distance_no_change {
    measure::rail_distance {0 1e-6 2e-6} {0 0 0} {0 0 0} 0.5 0 2e-6
} "*never changes*"

expect_error measure_rail_distance_garbled {
    measure::rail_distance {0 1e-6 2e-6} {0 nan 0} {0 1 1} 0.5 0 2e-6
}

# --------------------------------------------------------------------------
# Window period
# --------------------------------------------------------------------------

check measure_window_period_known {
    # 20 us edges, then 25 us edges from 100 us
    set edges {0 20e-6 40e-6 60e-6 80e-6 100e-6 125e-6 150e-6 175e-6 200e-6}
    near [measure::window_period $edges 0 100e-6 3] 20e-6 1e-12
    near [measure::window_period $edges 100e-6 200e-6 3] 25e-6 1e-12
}

check measure_window_period_edges_inside {
    # Edges just outside the window are left out.
    near [measure::window_period {0 10e-6 30e-6 50e-6 70e-6 80e-6} 5e-6 75e-6 2] 20e-6 1e-12
}

expect_error measure_window_period_short {
    measure::window_period {0 20e-6 40e-6} 0 100e-6 3
} "*2 periods*"

expect_error measure_window_period_reversed {
    measure::window_period {0 20e-6 40e-6} 100e-6 0 1
} "*before its start*"

expect_error measure_window_period_garbled {
    measure::window_period {0 x 40e-6} 0 100e-6 1
}
