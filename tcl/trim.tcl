# ==========================================================================
# trim.tcl: production trim of the Co and Cm codes
# ==========================================================================

# --------------------------------------------------------------------------
# Banks and trim points
# --------------------------------------------------------------------------

namespace eval trim {
    # capacitor banks, in farads
    variable co_bits       9
    variable co_lsb        4.0e-15
    variable co_fixed      3.53e-12
    variable cm_bits       7
    variable cm_lsb        6.0e-15
    variable cm_fixed      2.14e-12

    # tester loads and targets
    variable csens_low     5.0e-12
    variable csens_high    6.5e-12
    variable duty_low      0.2
    variable duty_high     0.8
    variable full_count    4096
    variable max_passes    8

    # model and characterisation fields
    variable model_keys    {sco_a sco_b t0_a t0_b dt_a dt_b}
    variable point_keys    {csens co cm sco_period t0_period t1_period}
}

proc trim::max_code {bank} {
    if {$bank ni {co cm}} {
        error "no bank \"$bank\", must be co or cm"
    }
    variable ${bank}_bits
    return [expr {(1 << [set ${bank}_bits]) - 1}]
}

proc trim::mid_code {bank} {
    return [expr {([max_code $bank] + 1) / 2}]
}

proc trim::check_code {bank code} {
    set max [max_code $bank]
    if {![string is integer -strict $code] || $code < 0 || $code > $max} {
        error "[string totitle $bank] code must be an integer in 0 to $max, not \"$code\""
    }
    return [expr {int($code)}]
}

proc trim::farads {bank code} {
    set code [check_code $bank $code]
    variable ${bank}_lsb
    variable ${bank}_fixed
    return [expr {[set ${bank}_fixed] + $code * [set ${bank}_lsb]}]
}

proc trim::nearest_code {bank farads} {
    variable ${bank}_lsb
    variable ${bank}_fixed
    set code [expr {round(($farads - [set ${bank}_fixed]) / [set ${bank}_lsb])}]
    return [clamp $bank $code]
}

proc trim::clamp {bank code} {
    return [expr {min(max($code, 0), [max_code $bank])}]
}

proc trim::positive {value what} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} ok] || !$ok} {
        error "$what must be a positive number, not \"$value\""
    }
    return [expr {double($value)}]
}

proc trim::real {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} ok] || !$ok} {
        error "$what must be a finite number, not \"$value\""
    }
    return [expr {double($value)}]
}

# --------------------------------------------------------------------------
# Period model
# --------------------------------------------------------------------------

proc trim::duty_model {model csens co cm} {
    variable model_keys
    foreach key $model_keys {
        if {![dict exists $model $key]} {
            error "period model has no $key"
        }
        set $key [real [dict get $model $key] "model $key"]
    }
    set csens [positive $csens CSENS]
    set co    [check_code co $co]
    set cm    [check_code cm $cm]

    set sco_period [expr {$sco_a + $sco_b * $csens}]
    set t0_period  [expr {$t0_a + $t0_b * $co}]
    set step       [expr {$dt_a + $dt_b * $cm}]
    if {$step <= 0} {
        error "period model gives no longer DCO period with b_out high at Cm code $cm"
    }

    set duty [expr {($sco_period - $t0_period) / $step}]
    return [expr {min(max($duty, 0.0), 1.0)}]
}

proc trim::count_model {model csens co cm} {
    variable full_count
    return [expr {int(floor($full_count * [duty_model $model $csens $co $cm]))}]
}

# Least-squares line through the points, returned as {intercept slope}.
proc trim::line {xs ys what} {
    if {[llength [lsort -real -unique $xs]] < 2} {
        error "characterisation points cannot set the $what line: all at the same value"
    }
    set n [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$y_mean - $slope * $x_mean}] $slope]
}

proc trim::fit_model {points} {
    variable point_keys
    if {[llength $points] < 2} {
        error "fit_model needs at least 2 characterisation points, has [llength $points]"
    }

    set csens_values {}
    set sco_values   {}
    set co_values    {}
    set t0_values    {}
    set cm_values    {}
    set step_values  {}
    set index 0
    foreach point $points {
        incr index
        if {[catch {dict size $point}]} {
            error "characterisation point $index is not a dict: \"$point\""
        }
        foreach key $point_keys {
            if {![dict exists $point $key]} {
                error "characterisation point $index has no $key"
            }
        }
        set csens [positive [dict get $point csens] "point $index csens"]
        set co    [check_code co [dict get $point co]]
        set cm    [check_code cm [dict get $point cm]]
        set sco   [positive [dict get $point sco_period] "point $index sco_period"]
        set t0    [positive [dict get $point t0_period] "point $index t0_period"]
        set t1    [positive [dict get $point t1_period] "point $index t1_period"]
        if {$t1 <= $t0} {
            error "characterisation point $index has t1_period $t1 not above t0_period $t0"
        }
        lappend csens_values $csens
        lappend sco_values   $sco
        lappend co_values    $co
        lappend t0_values    $t0
        lappend cm_values    $cm
        lappend step_values  [expr {$t1 - $t0}]
    }

    lassign [line $csens_values $sco_values "SCO period against csens"] sco_a sco_b
    lassign [line $co_values $t0_values "DCO period against Co code"] t0_a t0_b
    lassign [line $cm_values $step_values "b_out-high period step against Cm code"] dt_a dt_b
    return [dict create sco_a $sco_a sco_b $sco_b t0_a $t0_a t0_b $t0_b dt_a $dt_a dt_b $dt_b]
}

# --------------------------------------------------------------------------
# Trim search
# --------------------------------------------------------------------------

proc trim::count {command csens co cm} {
    variable full_count
    if {[catch {uplevel #0 [list {*}$command $csens $co $cm]} result]} {
        error "count command failed at csens $csens, Co $co, Cm $cm: $result"
    }
    set text [string trim $result]

    # Read the count as decimal, because a leading zero would make it octal to expr.
    if {![regexp {^[0-9]{1,5}$} $text] || [scan $text %d value] != 1 || $value > $full_count} {
        error "garbled count \"$result\" at csens $csens, Co $co, Cm $cm"
    }
    return $value
}

# One local step of one bank, returned as {new code, count at the old codes}. The step
# is round(error / sensitivity) from the drawn bank values. Once that rounds to zero, a
# single code towards the target is tried and kept only if its count lands closer,
# because a bank whose real LSB is off by 15 % would otherwise stop up to 0.6 code short.
# SCALE corrects the Cm sensitivity, and COUNT, when given, is the count at the old codes.
proc trim::step {command bank csens target co cm {scale 1.0} {count ""}} {
    variable co_lsb
    variable cm_lsb
    variable full_count

    if {$count eq ""} {
        set count [count $command $csens $co $cm]
    }
    set duty [expr {double($count) / $full_count}]
    if {$bank eq "cm"} {
        if {$count == 0} {
            error "count 0 at $csens F (Co $co, Cm $cm) leaves no Cm sensitivity"
        }
        set sensitivity [expr {$scale * $duty * $cm_lsb / [farads cm $cm]}]
    } else {
        set sensitivity [expr {$co_lsb / [farads cm $cm]}]
    }
    set code [set $bank]

    # both banks lower the duty as their code rises
    set jump [expr {round(($duty - $target) / $sensitivity)}]
    if {$jump != 0} {
        return [list [clamp $bank [expr {$code + $jump}]] $count]
    }

    set miss [expr {$count - $target * $full_count}]
    set neighbour [expr {$miss > 0 ? $code + 1 : $code - 1}]
    if {$miss == 0 || $neighbour != [clamp $bank $neighbour]} {
        return [list $code $count]
    }
    set $bank $neighbour
    set probe [count $command $csens $co $cm]
    if {abs($probe - $target * $full_count) < abs($miss)} {
        return [list $neighbour $count]
    }
    return [list $code $count]
}

# The drawn banks set the Cm sensitivity only as far as the b_out-high step is
# proportional to the whole Cm, and a die's fixed part of that step can make the
# true sensitivity half as large, so that each Cm step goes half way. The scale is
# the ratio of the duty change that two passes' counts at 6.5 pF show, less the
# share of the Co step between them, to the change that the drawn values give.
# Steps of under two codes carry too much rounding and keep the old scale.
proc trim::cm_scale {before after scale} {
    variable co_lsb
    variable cm_lsb
    variable full_count
    lassign $before co_before cm_before count_before
    lassign $after  co_after  cm_after  count_after
    set codes [expr {$cm_after - $cm_before}]
    if {abs($codes) < 2 || $count_before == 0 || $count_before == $full_count
        || $count_after == 0 || $count_after == $full_count} {
        return $scale
    }
    set farads [farads cm $cm_before]
    set change [expr {double($count_after - $count_before) / $full_count}]
    set change [expr {$change + ($co_after - $co_before) * $co_lsb / $farads}]
    set drawn  [expr {double($count_before) / $full_count * $cm_lsb / $farads}]
    set measured [expr {-$change / $codes}]
    return [expr {min(max($measured / $drawn, 0.25), 4.0)}]
}

proc trim::run {count_command args} {
    variable csens_low
    variable csens_high
    variable duty_low
    variable duty_high
    variable full_count
    variable max_passes

    # options
    set options [dict create -passes $max_passes -co [mid_code co] -cm [mid_code cm]]
    if {[llength $args] % 2} {
        error "trim::run options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown trim::run option \"$option\", must be one of [dict keys $options]"
        }
        dict set options $option $value
    }
    set passes [dict get $options -passes]
    if {![string is integer -strict $passes] || $passes < 1} {
        error "-passes must be a positive integer, not \"$passes\""
    }
    set co [check_code co [dict get $options -co]]
    set cm [check_code cm [dict get $options -cm]]
    if {![llength $count_command]} {
        error "trim::run needs a count command"
    }

    # solve both codes from the two counts
    set count_low  [count $count_command $csens_low $co $cm]
    set count_high [count $count_command $csens_high $co $cm]
    set measured_low  [expr {double($count_low) / $full_count}]
    set measured_high [expr {double($count_high) / $full_count}]
    if {$measured_high <= $measured_low} {
        error "counts $count_low at $csens_low F and $count_high at $csens_high F show no gain"
    }

    # A count at 0 or at the full count hides the gain, so Cm stays and the low-point
    # duty is taken from the high count and the aimed span instead.
    set cm_present [farads cm $cm]
    set co_present [farads co $co]
    if {$count_low > 0 && $count_high < $full_count} {
        set cm [nearest_code cm [expr {$cm_present * ($measured_high - $measured_low) / ($duty_high - $duty_low)}]]
    } elseif {$count_low == 0 && $count_high < $full_count} {
        set measured_low [expr {$measured_high - ($duty_high - $duty_low)}]
    }
    set cm_new [farads cm $cm]

    # D at 5.0 pF scales as 1/Cm, so the low-point duty is carried over to the new Cm.
    set co [nearest_code co [expr {$co_present + $measured_low * $cm_present - $duty_low * $cm_new}]]

    # refine locally, each pass a Cm step at 6.5 pF then a Co step at 5.0 pF
    set settled 0
    set scale 1.0
    set last {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set count_now [count $count_command $csens_high $co $cm]
        if {[llength $last]} {
            set scale [cm_scale $last [list $co $cm $count_now] $scale]
        }
        set last [list $co $cm $count_now]
        lassign [step $count_command cm $csens_high $duty_high $co $cm $scale $count_now] cm_next count_high
        lassign [step $count_command co $csens_low $duty_low $co $cm_next] co_next count_low
        if {$cm_next == $cm && $co_next == $co} {
            set settled 1
            break
        }
        set cm $cm_next
        set co $co_next
    }
    if {!$settled} {
        error "trim did not settle within $passes passes (last Co $co, Cm $cm)"
    }

    return [dict create co $co cm $cm count_low $count_low count_high $count_high passes $pass]
}

proc trim::spare {code max} {
    if {![string is integer -strict $max] || $max < 1} {
        error "MAX must be a positive integer, not \"$max\""
    }
    if {![string is integer -strict $code] || $code < 0 || $code > $max} {
        error "code \"$code\" lies outside 0 to $max"
    }
    return [expr {min($code, $max - $code)}]
}
