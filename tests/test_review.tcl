# ==========================================================================
# test_review.tcl: tests of the review bench measurements
# ==========================================================================

source [file join $::repo_root tcl review.tcl]

namespace eval review_test {}

proc review_test::read_case {name} {
    set channel [open [case_file $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A node 1 of two cycles with 10 us periods. It falls from 1 V at 1 us and
# 11 us, rests low on a tail that ends LOW_1 and LOW_2 above the rail, and
# rises at 6 us and 16 us. The tail's last sample is the lowest.
proc review_test::node {low_1 low_2} {
    set time   {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 10e-6 11e-6 12e-6 13e-6 14e-6 15e-6 16e-6 17e-6 18e-6 20e-6}
    set values [list 1.0 1.0 0.3 0.02 0.01 $low_1 0.5 1.0 1.0 1.0 1.0 0.3 0.02 0.01 $low_2 0.5 1.0 1.0 1.0]
    return [list $time $values]
}

# --------------------------------------------------------------------------
# Edges and periods
# --------------------------------------------------------------------------

check review_edge_window {
    set edges {1e-6 11e-6 21e-6 31e-6 41e-6}
    near_list [review::edge_window $edges 10e-6 2] {11e-6 21e-6 31e-6} 1e-18
    near_list [review::edge_window $edges 11e-6 3] {11e-6 21e-6 31e-6 41e-6} 1e-18
    near_list [review::edge_window $edges 0 1] {1e-6 11e-6} 1e-18
}

expect_error review_edge_window_short {
    review::edge_window {1e-6 11e-6 21e-6 31e-6} 10e-6 3
} {*3 edges after*need 4*}

expect_error review_edge_window_disorder {
    review::edge_window {1e-6 21e-6 11e-6 31e-6} 0 2
} {*not in time order*}

check review_periods {
    near_list [review::periods {1e-6 11e-6 23e-6 34e-6}] {10e-6 12e-6 11e-6} 1e-18
    near [review::mean_period {1e-6 11e-6 23e-6 34e-6}] 11e-6 1e-18
}

expect_error review_mean_period_one_edge {
    review::mean_period {1e-6}
} {*needs at least 2*}

check review_spread {
    near [review::spread {3 -1 2}] 4 1e-12
    near [review::spread {-1 3 2}] 4 1e-12
}

# --------------------------------------------------------------------------
# Rail distance of the loaded node
# --------------------------------------------------------------------------

check review_edge_starts {
    lassign [review_test::node 0.002 0.004] time values
    set starts [review::edge_starts $time $values 0.5 0]
    equal [llength $starts] 2
    near_list [lindex $starts 0] {5e-6 0.002} 1e-15
    near_list [lindex $starts 1] {15e-6 0.004} 1e-15
}

# The larger rest is picked in both orders; a read of the high rest would give 1 V.
check review_rail_distance_worst {
    foreach {low_1 low_2} {0.002 0.004 0.004 0.002} {
        lassign [review_test::node $low_1 $low_2] time values
        set distances [review::rail_distances [review::edge_starts $time $values 0.5 0] 0.0]
        near [measure::largest_abs $distances] 0.004 1e-15
    }
}

check review_rail_distance_rail {
    lassign [review_test::node 0.002 0.004] time values
    near_list [review::rail_distances [review::edge_starts $time $values 0.5 0] 0.001] {0.001 0.003} 1e-15
}

check review_edge_starts_from {
    lassign [review_test::node 0.002 0.004] time values
    set starts [review::edge_starts $time $values 0.5 8e-6]
    equal [llength $starts] 1
    near [lindex $starts 0 1] 0.004 1e-15
}

expect_error review_edge_starts_none {
    lassign [review_test::node 0.002 0.004] time values
    review::edge_starts $time $values 0.5 12e-6
} {*no complete low rest*}

expect_error review_edge_starts_garbled {
    review::edge_starts {0 1e-6 2e-6} {1.0 x 0.0} 0.5 0
} {*not a finite number*}

expect_error review_rail_distances_malformed {
    review::rail_distances {{5e-6 0.002} {15e-6}} 0.0
} {*time value*}

# --------------------------------------------------------------------------
# Beat of two rings
# --------------------------------------------------------------------------

check review_fit_slope {
    near [review::fit_slope {0 1 2 3} {1 3 5 7}] 2.0 1e-12
    near [review::fit_slope {0 1 2 3} {7 5 3 1}] -2.0 1e-12
}

expect_error review_fit_slope_short {
    review::fit_slope {0 1} {0 1}
} {*at least 3 points*}

expect_error review_fit_slope_unequal {
    review::fit_slope {0 1 2} {0 1}
} {*3 x values against 2*}

proc review_test::edges {start period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$start + $k * $period}]
    }
    return $edges
}

# Ring B is 2 ns a cycle slower, then faster. It starts about 100 ns behind
# and has one edge more at the front.
check review_beat_sign {
    set a [review_test::edges 10e-6 23.5e-6 12]
    set slow [review_test::edges -13.4e-6 23.502e-6 13]
    set fast [review_test::edges -13.4e-6 23.498e-6 13]
    near [review::beat $a $slow 10e-6 10] 2e-9 1e-14
    near [review::beat $a $fast 10e-6 10] -2e-9 1e-14
    near [lindex [review::phases $a $slow 10e-6 10] 0] [expr {-13.4e-6 + 23.502e-6 - 10e-6}] 1e-14
}

expect_error review_beat_far {
    review::beat [review_test::edges 10e-6 23.5e-6 12] [review_test::edges 20e-6 23.5e-6 12] 10e-6 10
} {*quarter period*}

# --------------------------------------------------------------------------
# Duty and full scale
# --------------------------------------------------------------------------

check review_duty {
    near [review::duty 11e-6 10e-6 12e-6] 0.5 1e-12
    near [review::duty 10.4e-6 10e-6 12e-6] 0.2 1e-12
}

expect_error review_duty_swapped {
    review::duty 11e-6 12e-6 10e-6
} {*must exceed*}

check review_fs_pct {
    near [review::fs_pct 0.506 0.5] 1.0 1e-9
    near [review::fs_pct 0.5 0.506] -1.0 1e-9
}

check review_mean_sigma {
    lassign [review::mean_sigma {2 4 4 4 5 5 7 9}] mean sigma
    near $mean 5.0 1e-12
    near $sigma 2.138089935 1e-8
    lassign [review::mean_sigma {-0.1 0.3}] mean sigma
    near $mean 0.1 1e-12
    near $sigma 0.2828427125 1e-9
}

expect_error review_mean_sigma_one {
    review::mean_sigma {0.4}
} {*at least 2 values*}

expect_error review_mean_sigma_garbled {
    review::mean_sigma {0.4 x}
} {*not a finite number*}

# --------------------------------------------------------------------------
# Averages over whole cycles
# --------------------------------------------------------------------------

# A ramp from 0 to 1 V over each 10 us cycle averages 0.5 V over whole cycles.
check review_cycle_average {
    set time {0 10e-6 10.001e-6 20e-6 20.001e-6 30e-6}
    set values {0 1 0 1 0 1}
    near [review::cycle_average $time $values {0 10.0005e-6 20.0005e-6} 0 2] 0.5 1e-3
}

# --------------------------------------------------------------------------
# ngspice logs
# --------------------------------------------------------------------------

check review_stop_node {
    lassign [review::stop_point [review_test::read_case review_stop.log]] time element
    near $time 0.00097312 1e-12
    equal $element "node vdda"
}

check review_stop_instance {
    lassign [review::stop_point [review_test::read_case review_stop_instance.log]] time element
    near $time 2.27475e-06 1e-15
    equal $element "psp103va instance n.xdut.xmn1.nsg13_lv_nmos"
}

check review_stop_unrecorded {
    lassign [review::stop_point [review_test::read_case review_stop_unrecorded.log]] time element
    near $time 4.1e-4 1e-15
    equal $element "no element named"
}

check review_stop_none {
    equal [review::stop_point [review_test::read_case review_clean.log]] {}
}

expect_error review_stop_garbled {
    review::stop_point [review_test::read_case review_stop_garbled.log]
} {*unparsed stop line*}

# --------------------------------------------------------------------------
# grosc_core with its DCO apart
# --------------------------------------------------------------------------

source [file join $::repo_root benches ring_decks.tcl]

check review_split_core {
    set decks::snapshot [file join $::repo_root spice]
    set lines [decks::split_core]
    truth {[string match ".subckt grosc_core_split * RUN RUNB VDDS VDDD DRUN DRUNB" [lindex $lines 0]]} [lindex $lines 0]
    equal [lindex $lines end] ".ends grosc_core_split"
    equal [lrange [lsearch -inline -regexp $lines {^xsco }] 0 1] {xsco VDDS}
    set dco [lsearch -inline -regexp $lines {^xdco }]
    equal [lindex $dco 1] VDDD
    equal [lrange $dco end-2 end] {DRUN DRUNB ring}
    equal [llength [lsearch -all -regexp $lines {^xbias .* RUN RUNB bias$}]] 1
}

expect_error review_split_core_no_dco {
    set decks::snapshot [case_file review_core_no_dco]
    decks::split_core
} {*found xdco 0 times*}

check review_corner_override {
    set corner [decks::corner ss [dict create temp 70]]
    equal [dict get $corner mos] ss
    equal [dict get $corner cap] wcs
    equal [dict get $corner temp] 70
    equal [dict get $corner vdd] 0.9
}

expect_error review_corner_unknown {
    decks::corner fs
} {*unknown corner*}

expect_error review_cards_unknown {
    decks::label kits
} {*kit or standin*}
