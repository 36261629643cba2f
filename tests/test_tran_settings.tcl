# ==========================================================================
# test_tran_settings.tcl: tests of the integration-settings bench
# ==========================================================================

source [file join $::repo_root benches review tran_settings.tcl]

namespace eval tran_test {}

proc tran_test::read_case {name} {
    set channel [open [case_file $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Rising edges every LOW seconds from START until T_BOUT, then every HIGH
# seconds until END.
proc tran_test::edges {start low high t_bout end} {
    set result {}
    set t $start
    while {$t < $t_bout} {
        lappend result $t
        set t [expr {$t + $low}]
    }
    set t [expr {[lindex $result end] + $high}]
    while {$t <= $end} {
        lappend result $t
        set t [expr {$t + $high}]
    }
    return $result
}

# The SCO at 20 us before b_out rises and 20.2 us after; the DCO at 19 us
# and 21.21 us. The period ratios are 0.95 and 1.05, so the duty is 0.5,
# where the raw periods would give 0.543.
proc tran_test::sco {} {
    return [edges 0.3e-3 20e-6 20.2e-6 0.85e-3 1.2e-3]
}

proc tran_test::dco {} {
    return [edges 0.3e-3 19e-6 21.21e-6 0.85e-3 1.2e-3]
}

# Breakpoints of a tap with 2 ns edges, rising at each of EDGES and falling
# half a period later.
proc tran_test::tap {edges end} {
    set points {0.0 0.0}
    set after [expr {2 * [lindex $edges end] - [lindex $edges end-1]}]
    foreach edge $edges next [concat [lrange $edges 1 end] $after] {
        set fall [expr {($edge + $next) / 2}]
        lappend points [expr {$edge - 1e-9}] 0.0 [expr {$edge + 1e-9}] 1.0 \
            [expr {$fall - 1e-9}] 1.0 [expr {$fall + 1e-9}] 0.0
    }
    lappend points $end 0.0
    return $points
}

# A waveform file of both taps and RUN, sampled at every breakpoint.
proc tran_test::wave_file {name run} {
    set end 1.3e-3
    set signals [list [tap [sco] $end] [tap [dco] $end] \
        [list 0.0 0.0 [expr {$run - 1e-9}] 0.0 [expr {$run + 1e-9}] 1.0 $end 1.0]]
    set times {}
    foreach points $signals {
        foreach {t v} $points {
            lappend times [format %.15g $t]
        }
    }
    set times [lsort -real -unique $times]
    set columns {}
    foreach points $signals {
        set ts {}
        set vs {}
        foreach {t v} $points {
            lappend ts $t
            lappend vs $v
        }
        lappend columns [lmap t $times {measure::interpolate $ts $vs $t}]
    }
    set path [build_file $name]
    set channel [open $path w]
    puts $channel "time v(stap) v(dtap) v(run)"
    foreach t $times a [lindex $columns 0] b [lindex $columns 1] c [lindex $columns 2] {
        puts $channel [format "%.15e %.15e %.15e %.15e" $t $a $b $c]
    }
    close $channel
    return $path
}

# A finished run's folder holding LOG as its ngspice log and exit status CODE.
proc tran_test::run_folder {name log code} {
    set folder [file dirname [build_file $name/x]]
    file mkdir $folder
    file copy -force [case_file $log] [file join $folder $name.log]
    set channel [open [file join $folder $name.rc] w]
    puts $channel $code
    close $channel
    return [dict create name $name cards standin folder $folder]
}

# --------------------------------------------------------------------------
# Periods and duty
# --------------------------------------------------------------------------

check tran_window_periods {
    set periods [tran::window_periods [tran_test::sco] [tran_test::dco] $tran::windows]
    near [dict get $periods sco_low] 20e-6 1e-15
    near [dict get $periods sco_high] 20.2e-6 1e-15
    near [dict get $periods dco_low] 19e-6 1e-15
    near [dict get $periods dco_high] 21.21e-6 1e-15
}

check tran_duty_known {
    set periods [tran::window_periods [tran_test::sco] [tran_test::dco] $tran::windows]
    near [tran::duty $periods] 0.5 1e-9
    near [tran::duty {sco_low 20e-6 dco_low 19e-6 sco_high 20e-6 dco_high 24e-6}] 0.2 1e-9
}

expect_error tran_duty_swapped {
    tran::duty {sco_low 20e-6 dco_low 21e-6 sco_high 20e-6 dco_high 19e-6}
} {*must exceed*}

expect_error tran_duty_zero_period {
    tran::duty {sco_low 0 dco_low 19e-6 sco_high 20e-6 dco_high 21e-6}
} {*sco_low must be positive*}

expect_error tran_window_short {
    tran::window_periods [tran_test::sco] [tran_test::dco] {low {0.50e-3 0.60e-3} high {0.90e-3 1.20e-3}}
} {*periods between*needed*}

check tran_run_time {
    near [tran::run_time {0.235e-3} $tran::windows] 0.235e-3 1e-15
}

expect_error tran_run_twice {
    tran::run_time {0.235e-3 0.6e-3} $tran::windows
} {*RUN rose 2 times*}

expect_error tran_run_late {
    tran::run_time {0.55e-3} $tran::windows
} {*not before the window*}

# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

check tran_wave_figures {
    set figures [tran::wave_figures [tran_test::wave_file tran_wave.txt 0.235e-3]]
    near [dict get $figures duty] 0.5 1e-6
    near [dict get $figures dco_high] 21.21e-6 1e-14
    near [dict get $figures run] 0.235e-3 1e-12
    equal [dict get $figures cycles] [llength [tran_test::dco]]
}

expect_error tran_wave_missing {
    tran::wave_figures [build_file tran_no_such_file.txt]
} {*is missing*}

expect_error tran_wave_garbled {
    tran::wave_figures [case_file tran_garbled.txt]
} {*"O.2" is not a number*}

expect_error tran_wave_no_dtap {
    tran::wave_figures [case_file tran_no_dtap.txt]
} {*no vector "v(dtap)"*}

# --------------------------------------------------------------------------
# Duty error and choice
# --------------------------------------------------------------------------

check tran_errors_fs {
    near_list [tran::errors {0.5012 0.4994} {0.5 0.5}] {0.2 -0.1} 1e-9
    near_list [tran::errors {0.5 0.5} {0.5012 0.4994}] {-0.2 0.1} 1e-9
}

expect_error tran_errors_count {
    tran::errors {0.5 0.5} {0.5}
} {*2 duties against 1 references*}

check tran_setting {
    equal [tran::setting {trap 1e-4 3}] {trap 0.0001 3.0}
    equal [tran::setting_label {gear 1e-5 1}] "gear, reltol 1e-5, trtol 1"
}

expect_error tran_setting_method {
    tran::setting {euler 1e-4 1}
} {*method must be one of gear trap*}

expect_error tran_setting_garbled {
    tran::setting {gear 1e-4 l}
} {*trtol is not a finite number*}

expect_error tran_setting_short {
    tran::setting {gear 1e-4}
} {*a setting is*}

expect_error tran_setting_zero {
    tran::setting {gear 0 1}
} {*reltol must be positive*}

check tran_finer {
    equal [tran::finer {gear 1e-5 1} {gear 1e-4 1}] 1
    equal [tran::finer {gear 1e-4 1} {gear 1e-5 1}] 0
    equal [tran::finer {gear 1e-4 1} {gear 1e-4 3}] 1
    equal [tran::finer {gear 1e-4 3} {gear 1e-4 1}] 0
    equal [tran::finer {gear 1e-4 1} {trap 1e-4 1}] 1
    equal [tran::finer {trap 1e-4 1} {gear 1e-4 1}] 0
    equal [tran::finer {trap 1e-4 1} {gear 1e-4 3}] 0
    equal [tran::finer {gear 1e-4 3} {trap 1e-4 1}] 0
    equal [tran::finer {gear 1e-4 1} {gear 1e-4 1}] 1
}

# The five settings of the bench with their errors, and their costs in
# Newton iterations, the coarsest being cheapest.
proc tran_test::errors {{changes {}}} {
    return [dict merge {
        {gear 1e-5 1} {0 0}
        {gear 1e-4 1} {0.01 -0.02}
        {trap 1e-4 1} {0.03 -0.05}
        {gear 1e-4 3} {-0.04 0.06}
        {trap 1e-4 3} {0.02 0.07}
    } $changes]
}

proc tran_test::costs {{changes {}}} {
    return [dict merge {
        {gear 1e-5 1} 900
        {gear 1e-4 1} 500
        {trap 1e-4 1} 400
        {gear 1e-4 3} 380
        {trap 1e-4 3} 300
    } $changes]
}

check tran_choose {
    equal [tran::choose [tran_test::errors] [tran_test::costs] 0.08] {trap 1e-4 3}
    equal [tran::choose [tran_test::errors {{trap 1e-4 3} {0.02 0.081}}] [tran_test::costs] 0.08] {gear 1e-4 3}
    equal [tran::choose [tran_test::errors {{trap 1e-4 3} {-0.08 0.08}}] [tran_test::costs] 0.08] {trap 1e-4 3}
}

check tran_choose_by_cost {
    set errors [tran_test::errors {{trap 1e-4 3} stopped}]
    equal [tran::choose $errors [tran_test::costs {{trap 1e-4 1} 370}] 0.08] {trap 1e-4 1}
    equal [tran::choose $errors [tran_test::costs {{gear 1e-4 3} 360}] 0.08] {gear 1e-4 3}
}

check tran_choose_order {
    set errors [dict create]
    foreach key [lreverse [dict keys [tran_test::errors]]] {
        dict set errors $key [dict get [tran_test::errors] $key]
    }
    equal [tran::choose $errors [tran_test::costs] 0.08] {trap 1e-4 3}
    dict set errors {trap 1e-4 3} stopped
    equal [tran::choose $errors [tran_test::costs {{trap 1e-4 1} 370}] 0.08] {trap 1e-4 1}
}

# trap at trtol 3 passes, but after trap at trtol 1 or gear at trtol 3
# failed, so it does not count.
check tran_choose_ends_at_failure {
    equal [tran::choose [tran_test::errors {{gear 1e-4 3} {0.01 0.09}}] [tran_test::costs] 0.08] {trap 1e-4 1}
    equal [tran::choose [tran_test::errors {{trap 1e-4 1} {-0.09 0.01}}] [tran_test::costs] 0.08] {gear 1e-4 3}
    equal [tran::choose [tran_test::errors {{trap 1e-4 1} stopped {gear 1e-4 3} {0.01 -0.1}}] \
        [tran_test::costs] 0.08] {gear 1e-4 1}
    equal [tran::choose [tran_test::errors {{gear 1e-4 1} stopped}] [tran_test::costs] 0.08] {gear 1e-5 1}
}

expect_error tran_choose_none {
    tran::choose [tran_test::errors {{gear 1e-5 1} stopped}] [tran_test::costs] 0.08
} {*no setting*}

expect_error tran_choose_no_cost {
    tran::choose [tran_test::errors] [dict remove [tran_test::costs] {trap 1e-4 3}] 0.08
} {*no cost for trap, reltol 1e-4, trtol 3*}

expect_error tran_choose_garbled_error {
    tran::choose [tran_test::errors {{gear 1e-4 3} {0.01 O.02}}] [tran_test::costs] 0.08
} {*not a finite number*}

expect_error tran_choose_garbled_setting {
    tran::choose [tran_test::errors {{gear 1e-4} {0.01 0.02}}] [tran_test::costs] 0.08
} {*a setting is*}

check tran_duties {
    set figures [dict create {kit {gear 1e-5 1} 5e-12} {duty 0.2} {kit {gear 1e-5 1} 6.5e-12} {duty 0.8} \
        {kit {trap 1e-4 1} 5e-12} {duty 0.21} {standin {trap 1e-4 1} 6.5e-12} {duty 0.79}]
    set duties [tran::duties $figures kit {5e-12 6.5e-12}]
    equal [dict get $duties {gear 1e-5 1}] {0.2 0.8}
    equal [dict get $duties {trap 1e-4 1}] stopped
    equal [dict get $duties {gear 1e-4 3}] stopped
    equal [dict keys $duties] [lmap value $tran::settings {set value}]
}

# Runs and figures of every setting at both loads on the kit's cards, from
# DUTIES, which maps a setting to its two duties or to "stopped". COSTS
# gives each setting's iterations at each load.
proc tran_test::runs {duties costs} {
    set runs [dict create]
    set figures [dict create]
    dict for {value list} $duties {
        foreach csens $tran::loads index {0 1} {
            set key [list kit $value $csens]
            set run [dict create cards kit setting $value csens $csens status ok stop {} cpu 100.0 points 2000 \
                iterations [dict get $costs $value]]
            if {$list eq "stopped"} {
                dict set run status stopped
                dict set run stop {0.00039185 {diodevss_mod instance d.xsensor.xesd_vss.diodevss_2kv}}
            } else {
                dict set figures $key [dict create run 216.9e-6 sco_low 20.7e-6 sco_high 20.7e-6 \
                    dco_low 20.4e-6 dco_high 22.2e-6 duty [lindex $list $index] cycles 55]
            }
            dict set runs $key $run
        }
    }
    return [list $runs $figures]
}

proc tran_test::compare {duties {costs {}}} {
    lassign [runs $duties [costs $costs]] runs figures
    set path [build_file tran_compare.txt]
    set channel [open $path w]
    set failed [catch {tran::compare kit $runs $figures $channel} result]
    close $channel
    if {$failed} {
        error $result
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [list $result $text]
}

# Errors of 0.05 and -0.05 %FS are duty changes of 0.0003.
check tran_compare_chosen {
    lassign [tran_test::compare {
        {gear 1e-5 1} {0.2 0.8} {gear 1e-4 1} {0.2003 0.7997} {trap 1e-4 1} {0.2003 0.8}
        {gear 1e-4 3} {0.2 0.7997} {trap 1e-4 3} {0.2 0.8}
    }] chosen text
    equal $chosen {trap 1e-4 3}
    truth {[string match "*chosen on the kit cards: trap, reltol 1e-4, trtol 3*" $text]}
    truth {[regexp {gear\s+1e-4\s+1\s+6.5 pF .* -0.0500 } $text]}
}

check tran_compare_error_too_large {
    lassign [tran_test::compare {
        {gear 1e-5 1} {0.2 0.8} {gear 1e-4 1} {0.2003 0.7997} {trap 1e-4 1} {0.2003 0.8}
        {gear 1e-4 3} {0.2 0.7990} {trap 1e-4 3} {0.2 0.8}
    }] chosen text
    equal $chosen {trap 1e-4 1}
    truth {[regexp {gear\s+1e-4\s+3\s+6.5 pF .* -0.1667 } $text]}
}

check tran_compare_none {
    lassign [tran_test::compare {
        {gear 1e-5 1} {0.2 0.8} {gear 1e-4 1} stopped {trap 1e-4 1} stopped
        {gear 1e-4 3} stopped {trap 1e-4 3} stopped
    }] chosen text
    equal $chosen {gear 1e-5 1}
    truth {[string match "*no setting on the kit cards*other than the reference*" $text]}
    truth {[string match "*stopped at 391.85 us, diodevss_mod instance d.xsensor.xesd_vss.diodevss_2kv*" $text]}
}

expect_error tran_compare_reference_stopped {
    tran_test::compare {
        {gear 1e-5 1} stopped {gear 1e-4 1} {0.2 0.8} {trap 1e-4 1} {0.2 0.8}
        {gear 1e-4 3} {0.2 0.8} {trap 1e-4 3} {0.2 0.8}
    }
} {*the reference, gear, reltol 1e-5, trtol 1, stopped on the kit cards*}

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

check tran_deck_options {
    set lines [tran::deck title /cards {trap 1e-4 3} 6.5e-12 /run/wave.txt]
    equal [lsearch -all -inline -glob $lines .option*] {{.option method=trap reltol=1e-4 trtol=3}}
    equal [lsearch -all -inline -glob $lines {.param csens*}] {{.param csens = 6.5e-12}}
    set lines [tran::deck title /cards {gear 1e-5 1} 5e-12 /run/wave.txt]
    equal [lsearch -all -inline -glob $lines .option*] {{.option method=gear reltol=1e-5 trtol=1}}
}

check tran_job_name {
    set job [tran::job kit /cards {gear 1e-4 3} 6.5e-12 /runs]
    equal [dict get $job name] kit_gear_1e-4_trtol3_6p5pF
    equal [dict get $job setting] {gear 1e-4 3}
    equal [dict get $job folder] /runs/kit_gear_1e-4_trtol3_6p5pF
}

# --------------------------------------------------------------------------
# ngspice logs
# --------------------------------------------------------------------------

check tran_rusage {
    set usage [tran::rusage [tran_test::read_case tran_rusage.log]]
    near [dict get $usage cpu] 240.87 1e-9
    equal [dict get $usage points] 61482
    equal [dict get $usage iterations] 182735
}

expect_error tran_rusage_iterations {
    tran::rusage [tran_test::read_case tran_rusage_iterations.log]
} {*"Transient iterations" is not a count*}

expect_error tran_rusage_missing {
    tran::rusage [tran_test::read_case tran_rusage_missing.log]
} {*no "Transient timepoints"*}

expect_error tran_rusage_garbled {
    tran::rusage [tran_test::read_case tran_rusage_garbled.log]
} {*not a time*}

expect_error tran_rusage_points {
    tran::rusage [tran_test::read_case tran_rusage_points.log]
} {*not a count*}

expect_error tran_rusage_twice {
    tran::rusage [tran_test::read_case tran_rusage_twice.log]
} {*given twice*}

expect_error tran_log_missing {
    tran::read_log [build_file tran_no_such_file.log]
} {*is missing*}

check tran_finish_ran {
    set result [tran::finish [tran_test::run_folder tran_ran tran_rusage.log 0]]
    equal [dict get $result status] ok
    equal [dict get $result points] 61482
}

check tran_finish_stopped {
    set result [tran::finish [tran_test::run_folder tran_stop tran_stopped.log 0]]
    equal [dict get $result status] stopped
    equal [dict get $result stop] {0.000287417 {node xcore.xsco.n1}}
}

expect_error tran_finish_error {
    tran::finish [tran_test::run_folder tran_error tran_error.log 0]
} {*unknown subckt*}

expect_error tran_finish_exit {
    tran::finish [tran_test::run_folder tran_exit tran_rusage.log 1]
} {*exit status 1*}
