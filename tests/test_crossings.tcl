# ==========================================================================
# test_crossings.tcl: corner block rewrite and run verdicts
# ==========================================================================

source [file join $::repo_root benches crossings.tcl]

namespace eval crossings_test {}

proc crossings_test::read_case {name} {
    set channel [open [case_file $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A run folder holding the case log NAME, and the exit status and CPU files
# when given.
proc crossings_test::run_folder {folder name {status ""} {cpu ""}} {
    set path [build_file $folder]
    file delete -force $path
    file mkdir $path
    if {$name ne ""} {
        file copy [case_file $name] [file join $path ngspice.log]
    }
    foreach {file value} [list ngspice.rc $status ngspice.cpu $cpu] {
        if {$value ne ""} {
            set channel [open [file join $path $file] w]
            puts $channel $value
            close $channel
        }
    }
    return $path
}

# --------------------------------------------------------------------------
# Corner block
# --------------------------------------------------------------------------

check crossings_rewrite_ss_bcs {
    set text [crossings::rewrite [crossings_test::read_case crossings_deck.sp] ss_bcs]
    equal $text [crossings_test::read_case crossings_deck_ss_bcs.sp]
}

check crossings_rewrite_ff_wcs {
    set text [crossings::rewrite [crossings_test::read_case crossings_deck.sp] ff_wcs]
    equal $text [crossings_test::read_case crossings_deck_ff_wcs.sp]
}

check crossings_rewrite_no_res {
    set text [crossings::rewrite [crossings_test::read_case crossings_nores.sp] ff_hot_low]
    equal $text [crossings_test::read_case crossings_nores_ff_hot_low.sp]
}

# Every crossing changes the six block lines of the case deck and nothing
# else, the look-alike lines after the block included.
check crossings_rewrite_block_only {
    set before [split [crossings_test::read_case crossings_deck.sp] \n]
    foreach name [dict keys $crossings::crossings] {
        set corner [crossings::crossing $name]
        set after [split [crossings::rewrite [join $before \n] $name] \n]
        equal [llength $after] [llength $before]
        foreach k [lsearch -all -not -exact [lmap a $after b $before {expr {$a eq $b}}] 1] {
            truth {$k >= 6 && $k <= 11} "$name changed line [expr {$k + 1}]: [lindex $after $k]"
        }
        equal [lrange $after 6 11] [list ".lib cornerMOSlv.lib mos_[dict get $corner mos]" \
            ".lib cornerRES.lib res_[dict get $corner res]" ".lib cornerCAP.lib cap_[dict get $corner cap]" \
            ".param vdd  = [dict get $corner vdda]" ".param vddl = [dict get $corner vddl]" \
            ".temp [dict get $corner temp]"]
    }
}

# The project's own cell decks: each copy keeps every line outside the
# block and sets every block line to the crossing.
check crossings_rewrite_cell_decks {
    truth {[llength [crossings::cells]] >= 4} "found only [crossings::cells]"
    foreach cell [crossings::cells] {
        set before [split [crossings_test::read_case ../../benches/cells/${cell}_tb.sp] \n]
        set first [expr {[lsearch -regexp $before {^\*\s*-+\s*corner}] + 1}]
        set last [expr {$first + [lsearch -exact [lrange $before $first end] ""] - 1}]
        foreach name [dict keys $crossings::crossings] {
            set corner [crossings::crossing $name]
            set after [split [crossings::rewrite [join $before \n] $name] \n]
            equal [lreplace $after $first $last] [lreplace $before $first $last]
            foreach line [lrange $after $first $last] {
                truth {[regexp {(mos|res|cap)_(\w+)$} $line -> key value] ? $value eq [dict get $corner $key] :
                    [regexp {^\.temp (\S+)$} $line -> value] ? $value eq [dict get $corner temp] :
                    [regexp {^\.param (\w+)\s*= (\S+)$} $line -> param value] &&
                    $value eq [dict get $corner [expr {$param eq "vddl" ? "vddl" : "vdda"}]]} \
                    "$cell at $name: $line"
            }
        }
    }
}

expect_error crossings_rewrite_extra_line {
    crossings::rewrite [crossings_test::read_case crossings_extra_line.sp] ss_bcs
} {*unknown line*reltol*}

expect_error crossings_rewrite_no_temp {
    crossings::rewrite [crossings_test::read_case crossings_no_temp.sp] ss_bcs
} {*no temp line*}

expect_error crossings_rewrite_unknown_param {
    crossings::rewrite [crossings_test::read_case crossings_unknown_param.sp] ss_bcs
} {*unknown parameter*vss*}

expect_error crossings_rewrite_no_block {
    crossings::rewrite [crossings_test::read_case crossings_no_block.sp] ss_bcs
} {*0 corner blocks*}

expect_error crossings_rewrite_twice {
    crossings::rewrite [crossings_test::read_case crossings_twice_temp.sp] ss_bcs
} {*sets temp twice*}

expect_error crossings_unknown_crossing {
    crossings::rewrite [crossings_test::read_case crossings_deck.sp] ss_hot
} {*unknown crossing*ss_hot*}

# --------------------------------------------------------------------------
# Verdicts
# --------------------------------------------------------------------------

# The figures are the report block alone, not the measure lines above it.
check crossings_verdict_pass {
    set result [crossings::verdict [crossings_test::read_case crossings_pass.log] buffer_pass]
    equal [dict get $result pass] 1
    equal [dict get $result state] ran
    equal [dict get $result figures] {idd_avg_na 7.98046 out_rise_dly_ns -333.828 misses 0 buffer_pass 1}
}

check crossings_verdict_fail {
    set result [crossings::verdict [crossings_test::read_case crossings_fail.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] ran
}

check crossings_verdict_no_pass {
    set result [crossings::verdict [crossings_test::read_case crossings_no_pass.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "no buffer_pass line"
}

check crossings_verdict_other_pass_name {
    set result [crossings::verdict [crossings_test::read_case crossings_pass.log] tapbuf_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "no tapbuf_pass line"
}

check crossings_verdict_garbled {
    set result [crossings::verdict [crossings_test::read_case crossings_garbled.log] buffer_pass]
    equal [dict get $result pass] 0
    truth {[string match "garbled buffer_pass line*" [dict get $result state]]} [dict get $result state]
}

check crossings_verdict_not_binary {
    set result [crossings::verdict [crossings_test::read_case crossings_not_binary.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] {garbled buffer_pass line: "buffer_pass      = 2"}
}

check crossings_verdict_garbled_figure {
    set result [crossings::verdict [crossings_test::read_case crossings_garbled_figure.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "garbled figure: out_rise_dly_ns = nan"
}

check crossings_verdict_twice {
    set result [crossings::verdict [crossings_test::read_case crossings_twice.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "buffer_pass printed 2 times"
}

# The stopped log still prints a pass line of 1 from the stale vectors.
check crossings_verdict_stopped {
    set result [crossings::verdict [crossings_test::read_case crossings_stopped.log] buffer_pass]
    equal [dict get $result pass] 0
    truth {[string match "stopped*Timestep too small*" [dict get $result state]]} [dict get $result state]
    near [dict get $result stop] 1.68205e-04 1e-12
}

check crossings_verdict_error {
    set result [crossings::verdict [crossings_test::read_case crossings_error.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "crashed: Error: unknown subckt: xdut 0 in out buffer"
}

check crossings_verdict_exit_status {
    set result [crossings::verdict [crossings_test::read_case crossings_pass.log] buffer_pass 139]
    equal [dict get $result pass] 0
    equal [dict get $result state] "crashed: exit status 139"
}

# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

check crossings_read_run_pass {
    set result [crossings::read_run [crossings_test::run_folder crossings_pass crossings_pass.log 0 "12.25 0.75"] buffer_pass]
    equal [dict get $result pass] 1
    near [dict get $result cpu] 13.0 1e-9
}

check crossings_read_run_no_log {
    set result [crossings::read_run [crossings_test::run_folder crossings_no_log "" 0 "1.0 0.0"] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "no log"
}

check crossings_read_run_no_status {
    set result [crossings::read_run [crossings_test::run_folder crossings_no_status crossings_pass.log] buffer_pass]
    equal [dict get $result pass] 0
    equal [dict get $result state] "crashed: exit status missing"
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

check crossings_selection {
    lassign [crossings::selection {}] cells names
    equal $cells [crossings::cells]
    equal $names {ss_cold_low ss_cold_high ff_hot_low ff_wcs ss_bcs}
    equal [crossings::selection {ss_bcs dff ff_wcs}] {dff {ff_wcs ss_bcs}}
    equal [crossings::selection {"lshift,tapbuf" ss_cold_low}] {{lshift tapbuf} ss_cold_low}
}

expect_error crossings_selection_unknown {
    crossings::selection {dff ss_hot}
} {*"ss_hot" is neither*}
