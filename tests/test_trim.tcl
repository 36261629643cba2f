# ==========================================================================
# test_trim.tcl: tests of the trim procedure and period model
# ==========================================================================

source [file join $::repo_root tcl trim.tcl]

# --------------------------------------------------------------------------
# Synthetic dies
# --------------------------------------------------------------------------

namespace eval trim_test {
    # ring at 300 nA, k = 4, 1.0 V and 1 pF dummies
    variable slope       [expr {1.0 / (4 * 300e-9)}]
    variable intercept   [expr {4 * 1e-12 / 300e-9}]
    variable calls       {}
}

# lsb_gain scales both banks' switched units, dco_gain the whole DCO load, offset adds to the sensor,
# cm_gain scales the b_out-high step's share of Cm's switched units alone.
proc trim_test::die {args} {
    variable slope
    variable intercept
    set lsb_gain   1.0
    set dco_gain   1.0
    set offset     0.0
    set cm_gain    1.0
    dict with args {}
    return [dict create \
        sco_a [expr {$intercept + $slope * $offset}] \
        sco_b $slope \
        t0_a  [expr {$intercept + $dco_gain * $slope * $::trim::co_fixed}] \
        t0_b  [expr {$dco_gain * $slope * $::trim::co_lsb * $lsb_gain}] \
        dt_a  [expr {$dco_gain * $slope * $::trim::cm_fixed}] \
        dt_b  [expr {$dco_gain * $slope * $::trim::cm_lsb * $lsb_gain * $cm_gain}]]
}

# Real-valued codes that put the die exactly on D = 0.2 at 5.0 pF and 0.8 at 6.5 pF.
proc trim_test::ideal_codes {model} {
    dict with model {}
    set low  [expr {$sco_a + $sco_b * 5.0e-12}]
    set high [expr {$sco_a + $sco_b * 6.5e-12}]
    set step [expr {($high - $low) / 0.6}]
    set cm   [expr {($step - $dt_a) / $dt_b}]
    set co   [expr {($low - 0.2 * $step - $t0_a) / $t0_b}]
    return [list $co $cm]
}

proc trim_test::check_landing {model} {
    lassign [ideal_codes $model] co_ideal cm_ideal
    set result [trim::run [list trim::count_model $model]]
    set co [dict get $result co]
    set cm [dict get $result cm]
    near $co $co_ideal 1.0
    near $cm $cm_ideal 1.0

    dict with model {}
    set step [expr {$dt_a + $dt_b * $cm}]
    set duty_low  [trim::duty_model $model 5.0e-12 $co $cm]
    set duty_high [trim::duty_model $model 6.5e-12 $co $cm]
    near $duty_low 0.2 [expr {$t0_b / $step}]
    near $duty_high 0.8 [expr {$duty_high * $dt_b / $step}]
    return $result
}

proc trim_test::logged_count {model csens co cm} {
    variable calls
    lappend calls $csens
    return [trim::count_model $model $csens $co $cm]
}

proc trim_test::fixed_count {text csens co cm} {
    return $text
}

proc trim_test::failing_count {csens co cm} {
    error "tester lost contact"
}

# Swaps between two dies 15 Co codes apart on every pass, so no pair of codes ever holds.
proc trim_test::restless_count {csens co cm} {
    variable calls
    lappend calls $csens
    set offset [expr {(([llength $calls] - 1) / 2) % 2 ? 60e-15 : 0.0}]
    return [trim::count_model [die offset $offset] $csens $co $cm]
}

# --------------------------------------------------------------------------
# Banks and period model
# --------------------------------------------------------------------------

check trim_bank_values {
    near [trim::farads co 256] 4.554e-12 1e-18
    near [trim::farads cm 64] 2.524e-12 1e-18
    near [trim::farads co 511] 5.574e-12 1e-18
    near [trim::farads cm 0] 2.14e-12 1e-18
    equal [trim::max_code co] 511
    equal [trim::max_code cm] 127
}

set trim_test::hand_model {sco_a 10e-6 sco_b 1e6 t0_a 12e-6 t0_b 1e-8 dt_a 2e-6 dt_b 5e-8}

# Ts = 15.2 us, T0 = 14 us, T1 - T0 = 4 us, so D = 1.2 / 4
check trim_duty_model_hand {
    near [trim::duty_model $::trim_test::hand_model 5.2e-12 200 40] 0.3 1e-12
}

check trim_duty_model_clips {
    equal [trim::duty_model $::trim_test::hand_model 3.0e-12 200 40] 0.0
    equal [trim::duty_model $::trim_test::hand_model 9.0e-12 200 40] 1.0
}

check trim_count_model_hand {
    equal [trim::count_model $::trim_test::hand_model 5.2e-12 200 40] 1228
    equal [trim::count_model $::trim_test::hand_model 9.0e-12 200 40] 4096
}

expect_error trim_duty_model_missing_key {
    trim::duty_model {sco_a 10e-6 sco_b 1e6 t0_a 12e-6 t0_b 1e-8 dt_a 2e-6} 5.2e-12 200 40
} {*no dt_b*}

expect_error trim_duty_model_code_range {
    trim::duty_model $::trim_test::hand_model 5.2e-12 512 40
} {*Co code*}

# --------------------------------------------------------------------------
# Trim on synthetic dies
# --------------------------------------------------------------------------

check trim_nominal_die {
    trim_test::check_landing [trim_test::die]
}

check trim_lsb_gain_plus15 {
    trim_test::check_landing [trim_test::die lsb_gain 1.15]
}

check trim_lsb_gain_minus15 {
    trim_test::check_landing [trim_test::die lsb_gain 0.85]
}

check trim_dco_gain_plus15 {
    trim_test::check_landing [trim_test::die dco_gain 1.15]
}

check trim_offset_40ff {
    set model [trim_test::die offset 40e-15]
    lassign [trim_test::ideal_codes $model] co_ideal
    lassign [trim_test::ideal_codes [trim_test::die]] co_nominal
    near [expr {$co_ideal - $co_nominal}] 10.0 1e-9
    trim_test::check_landing $model
}

check trim_gain_and_offset {
    trim_test::check_landing [trim_test::die lsb_gain 1.15 offset 40e-15]
}

check trim_gain_minus15_and_offset {
    trim_test::check_landing [trim_test::die lsb_gain 0.85 offset 40e-15]
}

# The ring-only fit of the kit's cards at ff gave Cm's switched units about 0.57 of their
# drawn share of the b_out-high step; at mid codes and this offset the 6.5 pF count is full.
check trim_weak_cm_saturated_start {
    set model [trim_test::die cm_gain 0.57 offset 500e-15]
    equal [trim::count_model $model 6.5e-12 256 64] 4096
    set result [trim_test::check_landing $model]
    truth {[dict get $result passes] <= 8}
}

check trim_low_count_zero_start {
    set model [trim_test::die offset -500e-15]
    equal [trim::count_model $model 5.0e-12 256 64] 0
    trim_test::check_landing $model
}

check trim_cm_scale_half {
    # half the drawn sensitivity, with and without a Co step between the counts
    set drawn [expr {3000.0 / 4096 * $::trim::cm_lsb / [trim::farads cm 60]}]
    set after [expr {round(3000 - 10 * 0.5 * $drawn * 4096)}]
    near [trim::cm_scale {300 60 3000} [list 300 70 $after] 1.0] 0.5 0.02
    set co_counts [expr {$::trim::co_lsb / [trim::farads cm 60] * 4096}]
    set after [expr {round(3000 - 10 * 0.5 * $drawn * 4096 - $co_counts)}]
    near [trim::cm_scale {300 60 3000} [list 301 70 $after] 1.0] 0.5 0.02
    # downwards in Cm, twice the drawn sensitivity
    set after [expr {round(3000 + 10 * 2.0 * $drawn * 4096)}]
    near [trim::cm_scale {300 60 3000} [list 300 50 $after] 1.0] 2.0 0.05
}

check trim_cm_scale_kept {
    equal [trim::cm_scale {300 60 3000} {300 61 2990} 0.7] 0.7
    equal [trim::cm_scale {300 60 4096} {300 70 3900} 0.7] 0.7
    equal [trim::cm_scale {300 60 3000} {300 70 0} 0.7] 0.7
}

check trim_passes_and_counts {
    set model [trim_test::die lsb_gain 0.85 offset 40e-15]
    set result [trim::run [list trim::count_model $model]]
    set co [dict get $result co]
    set cm [dict get $result cm]
    equal [dict get $result count_low] [trim::count_model $model 5.0e-12 $co $cm]
    equal [dict get $result count_high] [trim::count_model $model 6.5e-12 $co $cm]
    truth {[dict get $result passes] >= 2 && [dict get $result passes] <= 8}
}

check trim_ends_on_co_step {
    set trim_test::calls {}
    set result [trim::run [list trim_test::logged_count [trim_test::die lsb_gain 0.85 offset 40e-15]]]
    set calls $trim_test::calls
    truth {[llength $calls] >= 2 + 2 * [dict get $result passes]}
    equal [lindex $calls end] 5.0e-12
}

# A DCO 15 % slow needs Cm above the top code, so the search must stop at 127 with none to spare.
check trim_clamps_at_top_code {
    set model [trim_test::die dco_gain 0.85]
    lassign [trim_test::ideal_codes $model] co_ideal cm_ideal
    truth {$cm_ideal > 127}
    set result [trim::run [list trim::count_model $model]]
    equal [dict get $result cm] 127
    equal [trim::spare [dict get $result cm] 127] 0
    near [trim::duty_model $model 5.0e-12 [dict get $result co] 127] 0.2 0.0016
}

check trim_start_codes {
    set model [trim_test::die offset 40e-15]
    set from_mid  [trim::run [list trim::count_model $model]]
    set from_edge [trim::run [list trim::count_model $model] -co 0 -cm 127 -passes 8]
    equal [dict get $from_edge co] [dict get $from_mid co]
    equal [dict get $from_edge cm] [dict get $from_mid cm]
}

expect_error trim_unsettled_raises {
    set trim_test::calls {}
    trim::run trim_test::restless_count
} {*did not settle*}

# --------------------------------------------------------------------------
# Bad counts and options
# --------------------------------------------------------------------------

expect_error trim_count_letters {
    trim::run {trim_test::fixed_count abc}
} {*garbled count*}

expect_error trim_count_above_full {
    trim::run {trim_test::fixed_count 5000}
} {*garbled count*}

expect_error trim_count_negative {
    trim::run {trim_test::fixed_count -1}
} {*garbled count*}

expect_error trim_count_empty {
    trim::run {trim_test::fixed_count {}}
} {*garbled count*}

expect_error trim_count_fraction {
    trim::run {trim_test::fixed_count 819.5}
} {*garbled count*}

expect_error trim_count_command_fails {
    trim::run trim_test::failing_count
} {*count command failed*lost contact*}

expect_error trim_count_no_gain {
    trim::run {trim_test::fixed_count 2000}
} {*no gain*}

expect_error trim_run_unknown_option {
    trim::run [list trim::count_model [trim_test::die]] -rounds 3
} {*unknown*}

expect_error trim_run_bad_passes {
    trim::run [list trim::count_model [trim_test::die]] -passes 0
} {*-passes*}

expect_error trim_run_no_command {
    trim::run {}
} {*count command*}

# --------------------------------------------------------------------------
# Model fit
# --------------------------------------------------------------------------

proc trim_test::point {model csens co cm} {
    dict with model {}
    set t0 [expr {$t0_a + $t0_b * $co}]
    return [dict create csens $csens co $co cm $cm \
        sco_period [expr {$sco_a + $sco_b * $csens}] \
        t0_period  $t0 \
        t1_period  [expr {$t0 + $dt_a + $dt_b * $cm}]]
}

check trim_fit_two_points_exact {
    set model [trim_test::die lsb_gain 1.1 offset 25e-15]
    set fitted [trim::fit_model [list \
        [trim_test::point $model 5.0e-12 200 40] \
        [trim_test::point $model 6.5e-12 300 90]]]
    foreach key {sco_a sco_b t0_a t0_b dt_a dt_b} {
        set expected [dict get $model $key]
        near [dict get $fitted $key] $expected [expr {abs($expected) * 1e-9}]
    }
}

# The SCO periods 10, 21 and 30 us do not lie on a line, so the fit must return the least-squares line.
check trim_fit_least_squares {
    set points {}
    foreach csens {5.0e-12 5.75e-12 6.5e-12} sco {10e-6 21e-6 30e-6} co {100 200 300} cm {20 40 60} {
        lappend points [dict create csens $csens co $co cm $cm sco_period $sco \
            t0_period [expr {10e-6 + 1e-8 * $co}] t1_period [expr {12e-6 + 1e-8 * $co + 5e-8 * $cm}]]
    }
    set fitted [trim::fit_model $points]
    near [dict get $fitted sco_b] [expr {20e-6 / 1.5e-12}] 1e-3
    near [dict get $fitted sco_a] [expr {61e-6 / 3 - 20e-6 / 1.5e-12 * 5.75e-12}] 1e-15
    near [dict get $fitted t0_b] 1e-8 1e-20
    near [dict get $fitted dt_a] 2e-6 1e-15
    near [dict get $fitted dt_b] 5e-8 1e-20
}

check trim_fit_then_trim {
    set model [trim_test::die lsb_gain 1.15 offset 40e-15]
    set fitted [trim::fit_model [list \
        [trim_test::point $model 5.0e-12 256 64] \
        [trim_test::point $model 6.5e-12 200 100]]]
    set on_die    [trim::run [list trim::count_model $model]]
    set on_fitted [trim::run [list trim::count_model $fitted]]
    equal [dict get $on_fitted co] [dict get $on_die co]
    equal [dict get $on_fitted cm] [dict get $on_die cm]
}

set trim_test::good_point {csens 5.0e-12 co 200 cm 40 sco_period 20e-6 t0_period 19e-6 t1_period 21e-6}

expect_error trim_fit_same_csens {
    set other [dict replace $::trim_test::good_point co 300 cm 90]
    trim::fit_model [list $::trim_test::good_point $other]
} {*SCO period*same value*}

expect_error trim_fit_same_co {
    set other [dict replace $::trim_test::good_point csens 6.5e-12 cm 90]
    trim::fit_model [list $::trim_test::good_point $other]
} {*Co code*same value*}

expect_error trim_fit_same_cm {
    set other [dict replace $::trim_test::good_point csens 6.5e-12 co 300]
    trim::fit_model [list $::trim_test::good_point $other]
} {*Cm code*same value*}

expect_error trim_fit_missing_figure {
    set other [dict remove [dict replace $::trim_test::good_point csens 6.5e-12 co 300 cm 90] t1_period]
    trim::fit_model [list $::trim_test::good_point $other]
} {*no t1_period*}

expect_error trim_fit_zero_figure {
    set other [dict replace $::trim_test::good_point csens 6.5e-12 co 300 cm 90 sco_period 0]
    trim::fit_model [list $::trim_test::good_point $other]
} {*sco_period*positive*}

expect_error trim_fit_negative_figure {
    set other [dict replace $::trim_test::good_point csens 6.5e-12 co 300 cm 90 t0_period -19e-6]
    trim::fit_model [list $::trim_test::good_point $other]
} {*t0_period*positive*}

expect_error trim_fit_garbled_figure {
    set other [dict replace $::trim_test::good_point csens 6.5e-12 co 300 cm 90 t1_period 2l.0e-6]
    trim::fit_model [list $::trim_test::good_point $other]
} {*t1_period*}

expect_error trim_fit_one_point {
    trim::fit_model [list $::trim_test::good_point]
} {*at least 2*}

# --------------------------------------------------------------------------
# Spare codes
# --------------------------------------------------------------------------

check trim_spare_ends {
    equal [trim::spare 0 511] 0
    equal [trim::spare 511 511] 0
    equal [trim::spare 1 511] 1
    equal [trim::spare 510 511] 1
    equal [trim::spare 300 511] 211
    equal [trim::spare 100 127] 27
}

expect_error trim_spare_below_range {
    trim::spare -1 511
} {*outside*}

expect_error trim_spare_above_range {
    trim::spare 128 127
} {*outside*}
