# ==========================================================================
# test_standin.tcl: tests of the stand-in readers and checks
# ==========================================================================

source [file join $::repo_root tcl standin.tcl]

namespace eval standin_test {}

proc standin_test::read_case {name} {
    set channel [open [case_file $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# --------------------------------------------------------------------------
# Benches of the configuration
# --------------------------------------------------------------------------

check standin_bench_deck {
    set bench [standin::bench_entry [case_file standin_config_good.toml] sweep]
    equal [dict get $bench kind] deck
    equal [dict get $bench deck] benches/sweep.sp
    equal [dict get $bench post] "tclsh benches/sweep_post.tcl"
    equal [dict get $bench cell] {}
}

check standin_bench_command {
    set bench [standin::bench_entry [case_file standin_config_good.toml] search]
    equal [dict get $bench kind] command
    equal [dict get $bench command] "tclsh benches/search.tcl --fast"
    equal [dict get $bench cell] {alpha beta}
    equal [dict get $bench post] ""
}

check standin_bench_one_cell {
    equal [dict get [standin::bench_entry [case_file standin_config_good.toml] probe] cell] beta
}

check standin_library {
    set library [standin::library [case_file standin_config_good.toml]]
    equal [dict get $library cells] {alpha beta}
    equal [dict get $library schematic] "build/netlist/{cell}.spice"
    equal [standin::spice_options [case_file standin_config_good.toml]] "reltol=1e-4 method=gear"
}

expect_error standin_bench_absent {
    standin::bench_entry [case_file standin_config_good.toml] skipped
} {*has no bench skipped*}

expect_error standin_bench_no_cell {
    standin::bench_entry [case_file standin_config_missing.toml] search
} {*command bench search names no cell*}

expect_error standin_bench_garbled {
    standin::bench_entry [case_file standin_config_garbled.toml] sweep
} {*standin_config_garbled.toml:11: garbled value of deck*}

expect_error standin_config_missing_file {
    standin::bench_entry [case_file standin_config_absent.toml] sweep
} {*missing*}

# --------------------------------------------------------------------------
# Corners of the limits
# --------------------------------------------------------------------------

check standin_corner_tt {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] tt]
    equal [dict get $corner process] tt
    equal [dict get $corner vdd] 1.0
    equal [dict get $corner temp] 27
    equal [list [dict get $corner res] [dict get $corner cap] [dict get $corner hbt]] {typ typ typ}
    equal [dict get $corner params] {vddl 1.2}
}

check standin_corner_ss {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] ss]
    equal [dict get $corner process] ss
    equal [dict get $corner vdd] 0.9
    equal [dict get $corner temp] 0
    equal [list [dict get $corner res] [dict get $corner cap] [dict get $corner hbt]] {wcs wcs wcs}
    equal [dict get $corner params] {vddl 1.08 vbias 0.45}
}

expect_error standin_corner_absent {
    standin::corner_entry [case_file standin_limits_good.toml] ff
} {*has no corner ff*}

expect_error standin_corner_no_temp {
    standin::corner_entry [case_file standin_limits_missing.toml] ss
} {*corner ss has no temp*}

expect_error standin_corner_garbled {
    standin::corner_entry [case_file standin_limits_garbled.toml] ss
} {*standin_limits_garbled.toml:10: garbled value of params*}

check standin_at_values {
    set at [standin::at_values "csens=6.5e-12, vdd=0.9"]
    equal $at {csens 6.5e-12 vdd 0.9}
    set corner [standin::corner_at [standin::corner_entry [case_file standin_limits_good.toml] tt] $at]
    equal [dict get $corner vdd] 0.9
    equal [dict get $corner params] {vddl 1.2 csens 6.5e-12}
    equal [standin::folder_name $corner $at 2] tt_temp_27_vdd_0.9_csens_6.5e-12_sample_2
}

expect_error standin_at_garbled {
    standin::at_values "csens=6.5p"
} {*AT value of csens is not a number*}

check standin_project_configuration {
    set config [file join $::repo_root signoff grosc.toml]
    set limits [file join $::repo_root signoff grosc.limits.toml]
    equal [dict get [standin::bench_entry $config loop] kind] command
    equal [dict get [standin::bench_entry $config trim] kind] command
    foreach name {tt ss ff} process {tt ss ff} {
        equal [dict get [standin::corner_entry $limits $name] process] $process
        truth {[dict exists [dict get [standin::corner_entry $limits $name] params] vddl]}
    }
}

# --------------------------------------------------------------------------
# Header and run deck
# --------------------------------------------------------------------------

check standin_header_tt {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] tt]
    equal [standin::header_text $corner /cards "" "reltol=1e-4 method=gear"] \
        [standin_test::read_case standin_header_tt.spice]
}

check standin_header_ss {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] ss]
    set corner [standin::corner_at $corner {csens 6.5e-12}]
    equal [standin::header_text $corner /cards 3 "reltol=1e-4 method=gear"] \
        [standin_test::read_case standin_header_ss.spice]
}

# The extra options must come on a line after the sign-off's own, so that
# they replace its values.
check standin_header_extra_options {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] tt]
    set lines [split [standin::header_text $corner /cards "" "reltol=1e-4 method=gear" " method=trap "] \n]
    set first [lsearch -exact $lines ".option seed=1 reltol=1e-4 method=gear"]
    set second [lsearch -exact $lines ".option method=trap"]
    truth {$first >= 0 && $second == $first + 1} "options in the wrong place: $lines"
    equal [standin::header_text $corner /cards "" "reltol=1e-4 method=gear" ""] \
        [standin_test::read_case standin_header_tt.spice]
}

expect_error standin_header_bad_sample {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] tt]
    standin::header_text $corner /cards 0 ""
} {*sample must be a positive integer*}

check standin_run_deck {
    set corner [standin::corner_entry [case_file standin_limits_good.toml] tt]
    set corner [standin::corner_at $corner {csens 6.5e-12}]
    set text [standin::run_deck_text [standin_test::read_case standin_run_deck.sp] /work/benches \
        /run/header.spice /run/cells.spice {alpha beta} [standin::header_names $corner]]
    equal $text [standin_test::read_case standin_run_deck_expected.sp]
}

# --------------------------------------------------------------------------
# Figures and error lines
# --------------------------------------------------------------------------

check standin_figures {
    equal [standin::figure_lines [standin_test::read_case standin_figures.log] sweep "stand-in cards"] [list \
        "stand-in cards: sweep.idd_avg = -8.821585e-09" \
        "stand-in cards: sweep.out_rise_dly = -2.361600e-07" \
        "stand-in cards: sweep.misses = 0" \
        "stand-in cards: sweep.idd_avg_na = 8.82159" \
        "stand-in cards: sweep.span = 0.61" \
        "stand-in cards: sweep.core_uw = 1.37E+00"]
}

expect_error standin_figures_garbled {
    standin::figure_lines [standin_test::read_case standin_figures_garbled.log] sweep "stand-in cards"
} {*garbled figure line "span = nan"*}

check standin_figures_none {
    equal [standin::figure_lines [standin_test::read_case standin_figures_none.log] sweep "stand-in cards"] {}
}

check standin_error_lines {
    set log "Warning: singular matrix\nError: unknown subckt: xff\n  simulation(s) aborted\n"
    append log "Timestep too small; time = 0.00132294, timestep = 2.5e-18: trouble with node \"vdd\"\n"
    equal [llength [standin::error_lines $log]] 3
    equal [standin::error_lines [standin_test::read_case standin_figures.log]] {}
}

# --------------------------------------------------------------------------
# Cards and the gate-current check
# --------------------------------------------------------------------------

check standin_gate_off {
    set text "+ swgeo = 1.0  swigate = 1.0  swimpact = 1.0\n+ SWIGATE=1.0\n+ swigate = 1.05\n+ swigate = 0.0\n"
    lassign [standin::gate_current_off $text] result count
    equal $count 2
    equal $result "+ swgeo = 1.0  swigate = 0.0  swimpact = 1.0\n+ SWIGATE=0.0\n+ swigate = 1.05\n+ swigate = 0.0\n"
}

check standin_gate_off_none {
    equal [lindex [standin::gate_current_off "+ swgeo = 1.0 swimpact = 1.0\n"] 1] 0
}

check standin_absolute_includes {
    set folder [file join $::repo_root tests cases]
    set text ".include standin_probe_load.spice\n  .include \"standin_header_tt.spice\"  \n.include absent.lib\n.LIB mos_tt\n.include /cards/sg13g2_esd.lib"
    lassign [standin::absolute_includes $text $folder] result count
    equal $count 2
    equal $result ".include \"$folder/standin_probe_load.spice\"\n  .include \"$folder/standin_header_tt.spice\"  \n.include absent.lib\n.LIB mos_tt\n.include /cards/sg13g2_esd.lib"
}

expect_error standin_cards_in_repository {
    standin::build_cards [file join $::repo_root tests cards]
} {*in build/ or outside the repository*}

expect_error standin_cards_in_build_itself {
    standin::check_cards_folder [file join $::repo_root build]
} {*folder of their own in build/*}

check standin_cards_in_build {
    set folder [file join $::repo_root build standin-cards]
    equal [standin::check_cards_folder $folder] $folder
    equal [standin::default_cards] $folder
    equal [standin::check_cards_folder /tmp/cards] /tmp/cards
}

expect_error standin_cards_foreign_folder {
    set folder [file join /tmp grosc-standin-foreign-[pid]]
    file mkdir $folder
    try {
        standin::build_cards $folder
    } finally {
        file delete -force $folder
    }
} {*holds no earlier stand-in copy*}

check standin_gate_standin {
    equal [standin::check_gate [standin_test::read_case standin_gate_standin.log] standin] {nmos 0 pmos 0}
}

check standin_gate_kit {
    equal [standin::check_gate [standin_test::read_case standin_gate_kit.log] kit] {nmos 1.82639E-10 pmos -1.18126E-12}
}

expect_error standin_gate_on_for_standin {
    standin::check_gate [standin_test::read_case standin_gate_pmos_on.log] standin
} {*give the pmos a gate current of -1.18126E-12 A*}

expect_error standin_gate_off_for_kit {
    standin::check_gate [standin_test::read_case standin_gate_standin.log] kit
} {*cannot tell the card sets apart*}

expect_error standin_gate_missing {
    standin::check_gate [standin_test::read_case standin_gate_missing.log] standin
} {*no gate current of the pmos*}

expect_error standin_gate_garbled {
    standin::check_gate [standin_test::read_case standin_gate_garbled.log] standin
} {*not a number*}

# --------------------------------------------------------------------------
# Flip-flop stop cases
# --------------------------------------------------------------------------

source [file join $::repo_root benches tool dfrbp_stop.tcl]

check standin_stop_timing {
    near_list [stop::timing 1e-6] {0.8e-6 2.8e-6 4.8e-6 6.8e-6 7.8e-6} 1e-15
    near_list [stop::timing 10e-9] {0.305e-6 1.315e-6 2.325e-6 3.335e-6 3.84e-6} 1e-15
}

check standin_stop_ramps {
    equal [stop::ramps 1e-6 {0.8e-6 2.8e-6}] "pwl(0 0 3e-07 0 1.3e-06 1.2 2.3e-06 1.2 3.3e-06 0)"
}

check standin_stop_stopped {
    set outcome [stop::outcome [standin_test::read_case dfrbp_stop_stopped.log] 7.8e-6]
    equal [dict get $outcome stopped] 1
    equal [dict get $outcome time] 7.9967e-07
    equal [dict get $outcome element] {node "vdd"}
}

check standin_stop_ran {
    set outcome [stop::outcome [standin_test::read_case dfrbp_stop_ran.log] 3.84e-6]
    equal [dict get $outcome stopped] 0
    near_list [dict get $outcome q] {7.726576e-08 1.2} 1e-12
}

expect_error standin_stop_short {
    stop::outcome [standin_test::read_case dfrbp_stop_short.log] 3.84e-6
} {*ended at 2.1E-06 s*}

expect_error standin_stop_no_q {
    stop::outcome [standin_test::read_case dfrbp_stop_no_q.log] 3.84e-6
} {*no q_second*}

expect_error standin_stop_error {
    stop::outcome [standin_test::read_case dfrbp_stop_error.log] 3.84e-6
} {*unknown subckt*}

# --------------------------------------------------------------------------
# Progress of a long run
# --------------------------------------------------------------------------

check standin_spice_number_scales {
    near [standin::spice_number 6.0m] 6.0e-3 1e-15
    near [standin::spice_number 1MEG] 1.0e6 1e-6
    near [standin::spice_number 2us] 2.0e-6 1e-18
    near [standin::spice_number 7e-3] 7.0e-3 1e-15
}

expect_error standin_spice_number_garbled {
    standin::spice_number 6.0.m
} {*not a SPICE number*}

check standin_tran_stop {
    near [standin::tran_stop "* deck\n.control\ntran 1u 6.0m 0 2u\n.endc\n"] 6.0e-3 1e-15
}

expect_error standin_tran_stop_twice {
    standin::tran_stop "tran 1u 6.0m 0 2u\nreset\ntran 1u 7.0m 0 2u\n"
} {*2 tran commands*}

expect_error standin_tran_stop_missing {
    standin::tran_stop "* deck\nop\n"
} {*0 tran commands*}

check standin_progress_line {
    set log "Circuit\n Reference value :  1.50e-03\r Reference value :  3.00e-03\r"
    equal [standin::progress_line $log 6.0e-3 22e-6 45] \
        "ngspice: 3.00 of 6.00 ms simulated, about 136 of 272 DCO cycles, 45 s wall"
    equal [standin::progress_line "Circuit\n" 6.0e-3 22e-6 3] "ngspice: starting, 3 s wall"
}

expect_error standin_progress_garbled {
    standin::progress_line " Reference value :  3.0x-03\r" 6.0e-3 22e-6 45
} {*not a number*}
