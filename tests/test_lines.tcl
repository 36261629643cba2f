# ==========================================================================
# test_lines.tcl: tests of the bias line measurements
# ==========================================================================

source [file join $::repo_root tcl lines.tcl]

namespace eval lines_test {
    variable run    100e-6
    variable period 20e-6
    variable step   0.5e-6
    variable start  0.400
    variable final  0.395
    variable dip    16e-3
    variable tau    100e-6
    variable ripple 20e-3
    variable diode  0.401
}

# Zero-mean triangle of peak AMPLITUDE and period PERIOD, peaks at a
# quarter and three quarters of each cycle from RUN.
proc lines_test::triangle {t amplitude} {
    variable run
    variable period
    set phase [expr {fmod($t - $run + 100 * $period, $period) / $period}]
    if {$phase < 0.25} {
        return [expr {$amplitude * 4 * $phase}]
    } elseif {$phase < 0.75} {
        return [expr {$amplitude * (2 - 4 * $phase)}]
    }
    return [expr {$amplitude * (4 * $phase - 4)}]
}

# A line that holds START until RUN and then settles to FINAL from DIP
# below it with time constant TAU, under a triangle ripple of RIPPLE peak.
# The ring's tap rises through 0.5 at RUN and every period after it, the
# diode carries a quarter of the ripple about DIODE. Returns the path of a
# table in the form ngspice's wrdata writes.
proc lines_test::write_line {name stop} {
    variable run
    variable period
    variable step
    variable start
    variable final
    variable dip
    variable tau
    variable ripple
    variable diode
    set path [build_file $name]
    set channel [open $path w]
    puts $channel "time v(line) v(diode) v(tap)"
    set samples [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $samples} {incr k} {
        set t [expr {$k * $step}]
        if {$t < $run - $step / 2} {
            set line $start
        } else {
            set line [expr {$final - $dip * exp(-($t - $run) / $tau) + [triangle $t $ripple]}]
        }
        set tap [expr {0.5 + 0.5 * sin(2 * acos(-1) * ($t - $run) / $period)}]
        puts $channel [format "%.12e %.12e %.12e %.12e" $t $line [expr {$diode + [triangle $t [expr {$ripple / 4}]]}] $tap]
    }
    close $channel
    return $path
}

# Deviation of cycle K's mean from the settled value, in closed form.
proc lines_test::cycle_deviation {k} {
    variable period
    variable dip
    variable tau
    return [expr {-$dip * $tau / $period * (exp(-$k * $period / $tau) - exp(-($k + 1) * $period / $tau))}]
}

# The first cycle from which every cycle mean lies within BAND.
proc lines_test::settle_cycle {band} {
    set k 0
    for {set j 0} {$j < 60} {incr j} {
        if {abs([cycle_deviation $j]) > $band} {
            set k [expr {$j + 1}]
        }
    }
    return $k
}

proc lines_test::nodes {} {
    return {line v(line) v(tap) v(diode) diode v(diode) v(tap) {}}
}

proc lines_test::cycle {start mean swing} {
    return [list $start [expr {$start + 1e-6}] $mean $swing]
}

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

check lines_known_line {
    set table [measure::read_table [lines_test::write_line lines_known.txt 1.6e-3]]
    set figures [lines::table_figures $table [lines_test::nodes] 1.0 $lines_test::run {count 8 band 0.5e-3}]
    set line [dict get $figures line]

    # the last sample interval before RUN ramps halfway into the step
    near [dict get $line before] [expr {0.400 - (0.400 - 0.379) / 2 * 0.5e-6 / 20e-6}] 1e-9
    near [dict get $line settled] 0.395 1e-6
    near [dict get $line swing] 0.040 2e-5
    near [dict get $line drop] [lines_test::cycle_deviation 0] 2e-6
    near [dict get $line drop_at] $lines_test::run 1e-9
    near [dict get $line rise] 0 1e-6

    near [dict get $line drift] 0 1e-6
    set k [lines_test::settle_cycle 0.5e-3]
    equal $k 17
    near [dict get $line settled_at] [expr {$lines_test::run + $k * $lines_test::period}] 1e-9
    near [dict get $line offset] [expr {0.395 - 0.401}] 1e-6
}

check lines_known_diode {
    set table [measure::read_table [lines_test::write_line lines_known_diode.txt 1.6e-3]]
    set diode [dict get [lines::table_figures $table [lines_test::nodes] 1.0 $lines_test::run {}] diode]
    near [dict get $diode settled] 0.401 1e-6
    near [dict get $diode swing] 0.010 5e-6
    near [dict get $diode drop] 0 1e-6
    near [dict get $diode rise] 0 1e-6
    truth {![dict exists $diode offset]}
}

# A band twice as wide settles 0.69 time constants earlier, three cycles here.
check lines_known_band {
    set table [measure::read_table [lines_test::write_line lines_known_band.txt 1.6e-3]]
    set line [dict get [lines::table_figures $table [lines_test::nodes] 1.0 $lines_test::run {band 1e-3}] line]
    equal [lines_test::settle_cycle 1e-3] 14
    near [dict get $line settled_at] [expr {$lines_test::run + 14 * $lines_test::period}] 1e-9
}

check lines_cycle_figures {
    set time   {0 1 2 3 4 5 6 7 8}
    set values {0 2 0 2 0 4 0 -4 0}
    set cycles [lines::cycle_figures $time $values {0 2 4 8} 0 8]
    equal [llength $cycles] 3
    near_list [lindex $cycles 0] {0 2 1 2} 1e-12
    near_list [lindex $cycles 1] {2 4 1 2} 1e-12
    near_list [lindex $cycles 2] {4 8 0 8} 1e-12
}

# A cycle that runs past T1 or starts before T0 is left out.
check lines_cycles_whole {
    set time {0 1 2 3 4 5 6 7 8}
    near_list [join [lines::cycles $time {1 3 5 7} 2 8]] {3 5 5 7} 1e-12
    near_list [join [lines::cycles $time {1 3 5 7} 1 6]] {1 3 3 5} 1e-12
}

# --------------------------------------------------------------------------
# Worst values in both orders
# --------------------------------------------------------------------------

check lines_extremes_dip_first {
    set cycles [list [lines_test::cycle 1 -0.005 0] [lines_test::cycle 2 0.003 0] [lines_test::cycle 3 0 0]]
    near_list [lines::extremes $cycles 0] {-0.005 1 0.003 2} 1e-12
}

check lines_extremes_bump_first {
    set cycles [list [lines_test::cycle 1 0.005 0] [lines_test::cycle 2 -0.003 0] [lines_test::cycle 3 0 0]]
    near_list [lines::extremes $cycles 0] {-0.003 2 0.005 1} 1e-12
}

check lines_extremes_offset {
    set cycles [list [lines_test::cycle 1 0.397 0] [lines_test::cycle 2 0.410 0] [lines_test::cycle 3 0.399 0]]
    near_list [lines::extremes $cycles 0.400] {-0.003 1 0.010 2} 1e-12
    near_list [lines::extremes [lreverse $cycles] 0.400] {-0.003 1 0.010 2} 1e-12
}

check lines_settled_swing_orders {
    set rising  [list [lines_test::cycle 1 0.2 0.010] [lines_test::cycle 2 0.4 0.030]]
    set falling [list [lines_test::cycle 1 0.2 0.030] [lines_test::cycle 2 0.4 0.010]]
    near_list [lines::settled $rising 1] {0.4 0.030 0.2} 1e-12
    near_list [lines::settled $falling 1] {0.4 0.010 0.2} 1e-12
    set four [list [lines_test::cycle 1 0.1 0.020] [lines_test::cycle 2 0.3 0.010] \
        [lines_test::cycle 3 0.2 0.010] [lines_test::cycle 4 0.4 0.030]]
    near_list [lines::settled $four 2] {0.3 0.030 0.1} 1e-12
    set four [list [lines_test::cycle 1 0.3 0.010] [lines_test::cycle 2 0.1 0.010] \
        [lines_test::cycle 3 0.4 0.030] [lines_test::cycle 4 0.2 0.020]]
    near_list [lines::settled $four 2] {0.3 0.030 0.1} 1e-12
}

check lines_settle_after_outlier {
    set cycles [list [lines_test::cycle 1 0.010 0] [lines_test::cycle 2 0.0001 0] [lines_test::cycle 3 -0.002 0] \
        [lines_test::cycle 4 0.0002 0] [lines_test::cycle 5 -0.0003 0]]
    near [lines::settle_time $cycles 0 0.5e-3] 4 1e-12
    near [lines::settle_time [lrange $cycles 3 end] 0 0.5e-3] 4 1e-12
    near [lines::settle_time $cycles 0 0.02] 1 1e-12
}

# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

expect_error lines_not_settled {
    set cycles [list [lines_test::cycle 1 0 0] [lines_test::cycle 2 0.001 0]]
    lines::settle_time $cycles 0 0.5e-3
} {*not settled*}

expect_error lines_settle_band_zero {
    lines::settle_time [list [lines_test::cycle 1 0 0]] 0 0
} {*BAND must be positive*}

expect_error lines_short_record {
    set table [measure::read_table [lines_test::write_line lines_short.txt 200e-6]]
    lines::table_figures $table [lines_test::nodes] 1.0 $lines_test::run {count 8}
} {*5 whole cycles*need 16*}

expect_error lines_unsettled_record {
    set table [measure::read_table [lines_test::write_line lines_unsettled.txt 400e-6]]
    lines::table_figures $table [lines_test::nodes] 1.0 $lines_test::run {count 4}
} {*moved*not settled*}

expect_error lines_run_before_record {
    set table [measure::read_table [lines_test::write_line lines_early.txt 600e-6]]
    lines::table_figures $table [lines_test::nodes] 1.0 10e-6 {}
} {*outside the record*}

expect_error lines_no_edges {
    lines::cycle_figures {0 1 2 3} {0 1 0 1} {} 0 3
} {*no whole cycle*}

expect_error lines_edges_disorder {
    lines::cycle_figures {0 1 2 3 4} {0 1 0 1 0} {0 2 1 3} 0 4
} {*not in time order*}

expect_error lines_edges_garbled {
    lines::cycle_figures {0 1 2 3 4} {0 1 0 1 0} {0 2 x} 0 4
} {*not a finite number*}

expect_error lines_values_short {
    lines::figures {0 1 2 3 4} {0 1 0 1} {1 2 3} 1 {}
} {*4 samples against 5*}

expect_error lines_values_garbled {
    lines::figures {0 1 2 3 4} {0 1 nan 1 0} {1 2 3} 1 {}
} {*not a finite number*}

expect_error lines_difference_lengths {
    lines::difference {1 2 3} {1 2}
} {*3 samples against 2*}

expect_error lines_nodes_garbled {
    set table [measure::read_table [case_file lines_one_cycle.txt]]
    lines::table_figures $table {line v(line) v(tap)} 1.0 1e-6 {}
} {*label vector tap diode*}

expect_error lines_table_no_diode {
    set table [measure::read_table [case_file lines_no_diode.txt]]
    lines::table_figures $table [lines_test::nodes] 1.0 1e-6 {}
} {*no vector "v(diode)"*}

expect_error lines_table_garbled {
    measure::read_table [case_file lines_garbled.txt]
} {*is not a number*}

expect_error lines_table_missing {
    measure::read_table [case_file lines_missing.txt]
} {*is missing*}

check lines_bypass_fall {
    set table [measure::read_table [case_file lines_one_cycle.txt]]
    near [lines::single_fall [measure::column $table time] [measure::column $table v(bypassb)] 0.5 bypass] 5.5e-6 1e-12
}

expect_error lines_bypass_twice {
    set table [measure::read_table [case_file lines_one_cycle.txt]]
    lines::single_fall [measure::column $table time] [measure::column $table v(tap)] 0.5 "the bypass gate"
} {*fell 2 times*}

expect_error lines_bypass_stays {
    lines::single_fall {0 1 2} {1 1 1} 0.5 "the bypass gate"
} {*fell 0 times*}
