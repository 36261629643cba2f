# ==========================================================================
# r3_coupling.tcl: ring coupling through the shared bias lines
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]

set parts  [expr {[llength $argv] ? $argv : {a b}}]
set folder [file join $decks::root build review r3]
decks::take_snapshot [file join $folder netlist]
set corner [decks::corner tt]
set vdd    [dict get $corner vdd]
set load   5.75e-12
set extras {0 2e-15 5e-15 10e-15 20e-15 40e-15}
set slope_step 40e-15

# Windows open 50 us (a) and 100 us (b) after RUN. Part a spans one beat
# of the SCO against the DCO with b_out low, about 17 SCO periods, so that
# every phase of the DCO's kicks is met. Ring periods are about 24 us.
set start_a  50e-6
set count_a  17
set start_b  100e-6
set count_b  12
set period   24e-6
set limit_a  2e-9

# The 2 fF pair must drift at the rate of the rings' own slope within
# 0.2 ns a cycle plus 10 %.
set floor_b 0.2e-9
set share_b 0.10

proc find_result {results name} {
    foreach result $results {
        if {[dict get $result name] eq $name} {
            return $result
        }
    }
    error "no result for $name"
}

proc core_job {name options} {
    global folder corner
    set file [file join $folder kit $name.txt]
    set options [dict merge [dict create corner $corner cards kit co 256 cm 64 split 1 file $file] $options]
    return [dict create name $name folder [file join $folder kit] cards kit file $file \
        deck [decks::core "grosc core, R3 part a, $name" $options]]
}

proc pair_job {name options} {
    global folder corner
    set file [file join $folder kit $name.txt]
    set options [dict merge [dict create corner $corner cards kit vectors {v(tapa) v(tapb) v(run)} file $file] $options]
    return [dict create name $name folder [file join $folder kit] cards kit file $file \
        deck [decks::pair "bias and two rings, R3 part b, $name" $options]]
}

set failures 0
puts "Schematic at tt, 1.0 V, 27 C, gear, reltol 1e-4."

# --------------------------------------------------------------------------
# Part a: SCO period against the DCO's state
# --------------------------------------------------------------------------

if {"a" in $parts} {
    set stop [expr {[dict get $corner run_by] + $start_a + ($count_a + 2) * $period}]
    set vectors {v(stap) v(dtap) v(run)}
    set common [dict create sco $load stop $stop vectors $vectors]

    # held b_out first, for the toggle period
    set held [decks::run_kit_first [list \
        [core_job a_low  [dict merge $common {bout low}]] \
        [core_job a_high [dict merge $common {bout high}]]] [file join $folder standin]]
    set dco_period {}
    foreach name {a_low a_high} {
        set table [measure::read_table [dict get [find_result $held $name] file]]
        set run [decks::run_time $table $corner]
        lappend dco_period [review::mean_period [review::edge_window \
            [decks::edges $table v(dtap) $vdd] [expr {$run + $start_a}] 8]]
    }
    set toggle [tcl::mathop::+ {*}$dco_period]
    puts [format "b_out toggles from a source through 10 kOhm every %.3f us, the mean of the held DCO periods" \
        [expr {$toggle / 2 * 1e6}]]

    set more [decks::run_kit_first [list \
        [core_job a_stopped [dict merge $common {dco stop}]] \
        [core_job a_toggled [dict merge $common [list bout $toggle]]]] [file join $folder standin]]
    set results [concat $held $more]

    # SCO periods cycle by cycle from the same edge after RUN
    array unset sco
    foreach name {a_stopped a_low a_toggled a_high} {
        set result [find_result $results $name]
        set table [measure::read_table [dict get $result file]]
        set run [decks::run_time $table $corner]
        set sco($name) [review::edge_window [decks::edges $table v(stap) $vdd] [expr {$run + $start_a}] $count_a]
        set label($name) [decks::label [dict get $result cards]]
        if {$name eq "a_stopped"} {
            set dco($name) "stopped"
        } else {
            set dco($name) [format "%.4f" [expr {1e6 * [review::mean_period [review::edge_window \
                [decks::edges $table v(dtap) $vdd] [expr {$run + $start_a}] 8]]}]]
        }
    }
    puts ""
    puts [format "Part a: SCO at %.2f pF, codes 256 and 64, %d SCO periods from %.0f us after RUN." \
        [expr {$load * 1e12}] $count_a [expr {$start_a * 1e6}]]
    puts [format "%-10s %14s %14s %16s %18s  %s" DCO "DCO period us" "SCO period us" "against stopped" "worst cycle, ns" cards]
    set means {}
    foreach name {a_stopped a_low a_toggled a_high} {
        set mean [review::mean_period $sco($name)]
        lappend means $mean
        set cycle_differences {}
        foreach this [review::periods $sco($name)] reference [review::periods $sco(a_stopped)] {
            lappend cycle_differences [expr {$this - $reference}]
        }
        puts [format "%-10s %14s %14.5f %13.2f ns %18.2f  %s" [string range $name 2 end] $dco($name) [expr {$mean * 1e6}] \
            [expr {($mean - [review::mean_period $sco(a_stopped)]) * 1e9}] \
            [expr {[measure::largest_abs $cycle_differences] * 1e9}] $label($name)]
    }
    set largest [review::spread $means]
    puts [format "largest difference of the four SCO periods: %.2f ns (limit %.0f ns): %s" \
        [expr {$largest * 1e9}] [expr {$limit_a * 1e9}] [expr {$largest <= $limit_a ? "within" : "OUTSIDE"}]]
    if {$largest > $limit_a} {
        incr failures
    }
}

# --------------------------------------------------------------------------
# Part b: two free-running rings
# --------------------------------------------------------------------------

if {"b" in $parts} {
    set stop [expr {[dict get $corner run_by] + $start_b + ($count_b + 2) * $period}]
    set common [dict create stop $stop]
    set jobs {}

    # each ring's own slope, the other held in reset
    foreach ring {a b} other {b a} {
        foreach extra [list 0 $slope_step] {
            set name [format "b_alone_%s_%.0ff" $ring [expr {$extra * 1e15}]]
            lappend jobs [pair_job $name [dict merge $common [dict create \
                c$ring [expr {$load + $extra}] c$other $load hold_$other 1]]]
        }
    }
    foreach extra $extras {
        lappend jobs [pair_job [format "b_pair_%.0ff" [expr {$extra * 1e15}]] \
            [dict merge $common [dict create ca $load cb [expr {$load + $extra}]]]]
    }
    set results [decks::run_kit_first $jobs [file join $folder standin]]

    proc pair_edges {results name ring} {
        global corner vdd start_b count_b
        set result [find_result $results $name]
        set table [measure::read_table [dict get $result file]]
        set run [decks::run_time $table $corner]
        return [list [decks::edges $table v(tap$ring) $vdd] [expr {$run + $start_b}] [decks::label [dict get $result cards]]]
    }
    foreach ring {a b} {
        set periods {}
        set labels {}
        foreach extra [list 0 $slope_step] {
            lassign [pair_edges $results [format "b_alone_%s_%.0ff" $ring [expr {$extra * 1e15}]] $ring] edges t0 label
            lappend periods [review::mean_period [review::edge_window $edges $t0 $count_b]]
            lappend labels $label
        }
        set slope($ring) [expr {([lindex $periods 1] - [lindex $periods 0]) / $slope_step}]
        puts [format "ring %s alone: %.5f us at %.2f pF, %.5f us at %.2f pF, slope %.4f ns/fF (%s)" \
            $ring [expr {[lindex $periods 0] * 1e6}] [expr {$load * 1e12}] [expr {[lindex $periods 1] * 1e6}] \
            [expr {($load + $slope_step) * 1e12}] [expr {$slope($ring) * 1e-6}] [join [lsort -unique $labels] ", "]]
    }

    puts ""
    puts [format "Part b: ring A at %.2f pF, ring B at %.2f pF plus the extra, %d periods from %.0f us after RUN." \
        [expr {$load * 1e12}] [expr {$load * 1e12}] $count_b [expr {$start_b * 1e6}]]
    puts [format "%-8s %12s %18s %18s %12s %14s  %s" extra "beat ns/cyc" "expected, A's" "expected, B's" ratio "phase at start" cards]
    foreach extra $extras {
        set name [format "b_pair_%.0ff" [expr {$extra * 1e15}]]
        lassign [pair_edges $results $name a] edges_a t0 label
        lassign [pair_edges $results $name b] edges_b
        set beat [review::beat $edges_a $edges_b $t0 $count_b]
        set phase [lindex [review::phases $edges_a $edges_b $t0 $count_b] 0]
        set expected_a [expr {$slope(a) * $extra}]
        set expected_b [expr {$slope(b) * $extra}]
        set ratio [expr {$extra > 0 ? [format %.3f [expr {$beat / $expected_b}]] : "-"}]
        puts [format "%5.0f fF %12.3f %18.3f %18.3f %12s %11.2f ns  %s" [expr {$extra * 1e15}] [expr {$beat * 1e9}] \
            [expr {$expected_a * 1e9}] [expr {$expected_b * 1e9}] $ratio [expr {$phase * 1e9}] $label]
        if {abs($extra - 2e-15) < 1e-18} {
            set tolerance [expr {$floor_b + $share_b * abs($expected_b)}]
            set ok [expr {abs($beat - $expected_b) <= $tolerance}]
            puts [format "2 fF pair drifts at %.3f ns/cycle against %.3f expected, tolerance %.3f: %s" \
                [expr {$beat * 1e9}] [expr {$expected_b * 1e9}] [expr {$tolerance * 1e9}] \
                [expr {$ok ? "drifts, no lock" : "OUTSIDE"}]]
            if {!$ok} {
                incr failures
            }
        }
    }
}
exit [expr {$failures ? 1 : 0}]
