# ==========================================================================
# test_standin_rows.tcl: stand-in figures against the rows
# ==========================================================================

source [file join $::repo_root tcl standin_rows.tcl]

proc rows_log {span power} {
    return "make: entering\nstand-in cards: loop.span = $span\nstand-in cards: loop.core_uw = $power\nstand-in cards, tt\n"
}

check standin_rows_met {
    lassign [standin::row_report [rows_log 0.61 1.4] loop [case_file standin_rows_limits.toml]] lines misses
    equal $misses 0
    equal [llength $lines] 3
    truth {[string match "function_typical*met, stand-in cards" [lindex $lines 0]]}
    truth {[string match "*missed (stretch*" [lindex $lines 2]]}
}

check standin_rows_missed_both_sides {
    lassign [standin::row_report [rows_log 0.45 1.4] loop [case_file standin_rows_limits.toml]] lines misses
    equal $misses 1
    lassign [standin::row_report [rows_log 0.75 2.0] loop [case_file standin_rows_limits.toml]] lines misses
    equal $misses 2
    truth {[string match "*MISSED*" [lindex $lines 1]]}
}

check standin_rows_other_bench {
    # Rows of another bench are not read, so their figures need not be there.
    lassign [standin::row_report [rows_log 0.6 1.0] loop [case_file standin_rows_limits.toml]] lines misses
    equal [llength $lines] 3
}

expect_error standin_rows_missing_figure {
    standin::row_report "stand-in cards: loop.span = 0.6\n" loop [case_file standin_rows_limits.toml]
} "*no figure loop.core_uw*"

expect_error standin_rows_garbled_figure {
    standin::row_report [rows_log 0.6x 1.0] loop [case_file standin_rows_limits.toml]
}

expect_error standin_rows_twice {
    standin::row_report "[rows_log 0.6 1.0][rows_log 0.6 1.0]" loop [case_file standin_rows_limits.toml]
} "*twice*"

expect_error standin_rows_no_rows {
    standin::row_report [rows_log 0.6 1.0] trimmed [case_file standin_rows_limits.toml]
} "*no row on bench trimmed*"

expect_error standin_rows_missing_limits {
    standin::row_report [rows_log 0.6 1.0] loop [case_file no_such_limits.toml]
} "*missing*"
