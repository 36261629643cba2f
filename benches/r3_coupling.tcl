# ==========================================================================
# r3_coupling.tcl: ring coupling through the shared bias lines
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]

set parts  [expr {[llength $argv] ? $argv : {a b c}}]
set folder [file join $decks::root build review r3]
decks::take_snapshot [file join $folder netlist]
set corner [decks::corner tt]
set vdd    [dict get $corner vdd]
set load   5.75e-12
set extras {0 2e-15 5e-15 10e-15 20e-15 40e-15}
set slope_step 40e-15

# Part a compares the SCO in steady state. A DCO that starts at RUN pulls
# the shared diode while its lines settle, which moves the SCO's period by
# some 200 ns at first and decays over a few hundred microseconds, so
# the window opens 1.2 ms after RUN. It spans one beat of the SCO against
# the DCO with b_out low, about 17 SCO periods, so that every phase of the
# DCO's kicks is met. Part b starts both rings together, so their common
# settling cancels in the beat to first order; its window of 36 periods
# opens 100 us after RUN, and one 2 fF pair runs 130 periods, which part c
# repeats with nothing shared. Ring periods are 20 to 24 us.
set start_a  1.2e-3
set count_a  17
set start_b  100e-6
set count_b  36
set count_long 130
set period   24e-6
set limit_a  2e-9

# Part c runs the long 2 fF pair of part b again with each ring on a bias
# and supply of its own, so that only the solver's shared time steps join
# the rings. What the shared pair drifts less than this one is what the
# bias carries between the rings.

# The 2 fF pair must drift at the rate of the rings' own slope within
# 0.2 ns a cycle plus 10 %.
set floor_b 0.2e-9
set share_b 0.10

# A comparison holds only within one card set, because the stand-in periods
# differ from the kit's by a tenth or more. REVIEW_CARDS names the sets.
set card_sets {kit}
if {[info exists env(REVIEW_CARDS)] && $env(REVIEW_CARDS) ne ""} {
    set card_sets $env(REVIEW_CARDS)
}
if {"standin" in $card_sets} {
    decks::prepare_standin [file join $folder standin]
}

proc core_job {cards name options} {
    global folder corner
    set file [file join $folder $cards $name.txt]
    set options [dict merge [dict create corner $corner cards $cards co 256 cm 64 split 1 file $file] $options]
    return [dict create name ${cards}_$name folder [file join $folder $cards] cards $cards file $file \
        deck [decks::core "grosc core, R3 part a, $name, [decks::label $cards]" $options]]
}

proc pair_job {cards name options} {
    global folder corner
    set file [file join $folder $cards $name.txt]
    set options [dict merge [dict create corner $corner cards $cards vectors {v(tapa) v(tapb) v(run)} file $file] $options]
    return [dict create name ${cards}_$name folder [file join $folder $cards] cards $cards file $file \
        deck [decks::pair "bias and two rings, R3 part b, $name, [decks::label $cards]" $options]]
}

# Runs JOBS and returns a dict of name to result, printing each run.
proc run_all {jobs} {
    set found [dict create]
    foreach job $jobs result [decks::run_jobs $jobs] {
        decks::report $result
        dict set found [dict get $job name] [dict merge $result [dict create file [dict get $job file]]]
    }
    return $found
}

proc ran {results names} {
    foreach name $names {
        if {[dict get $results $name status] ne "ok"} {
            return 0
        }
    }
    return 1
}

proc edges_after_run {results name vector offset} {
    global corner vdd
    set table [measure::read_table [dict get $results $name file]]
    set run [decks::run_time $table $corner]
    return [list [decks::edges $table $vector $vdd] [expr {$run + $offset}]]
}

set failures 0
set results [dict create]

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

# Held b_out and part b first; the toggle period is the sum of the held
# DCO periods, of the kit's runs where they ran.
set first {}
set stop_a [expr {[dict get $corner run_by] + $start_a + ($count_a + 2) * $period}]
set common_a [dict create sco $load stop $stop_a vectors {v(stap) v(dtap) v(run)}]
set stop_b [expr {[dict get $corner run_by] + $start_b + ($count_b + 2) * $period}]
set stop_long [expr {[dict get $corner run_by] + $start_b + ($count_long + 2) * $period}]
foreach cards $card_sets {
    if {"a" in $parts} {
        lappend first [core_job $cards a_low  [dict merge $common_a {bout low}]] \
            [core_job $cards a_high [dict merge $common_a {bout high}]]
    }
    if {"b" in $parts} {
        foreach ring {a b} other {b a} {
            foreach extra [list 0 $slope_step] {
                set name [format "b_alone_%s_%.0ff" $ring [expr {$extra * 1e15}]]
                lappend first [pair_job $cards $name [dict create stop $stop_b \
                    c$ring [expr {$load + $extra}] c$other $load hold_$other 1]]
            }
        }
        foreach extra $extras {
            lappend first [pair_job $cards [format "b_pair_%.0ff" [expr {$extra * 1e15}]] \
                [dict create stop $stop_b ca $load cb [expr {$load + $extra}]]]
        }
        lappend first [pair_job $cards b_pair_2f_long [dict create stop $stop_long ca $load cb [expr {$load + 2e-15}]]]
    }
    if {"c" in $parts} {
        lappend first [pair_job $cards c_apart [dict create stop $stop_long ca $load cb [expr {$load + 2e-15}] \
            supplies apart]]
        if {"b" ni $parts} {
            lappend first [pair_job $cards b_pair_2f_long [dict create stop $stop_long ca $load cb [expr {$load + 2e-15}]]]
        }
    }
}
set results [run_all $first]

if {"a" in $parts} {
    set toggle {}
    foreach cards $card_sets {
        if {$toggle eq "" && [ran $results [list ${cards}_a_low ${cards}_a_high]]} {
            set sum 0.0
            foreach name [list ${cards}_a_low ${cards}_a_high] {
                lassign [edges_after_run $results $name v(dtap) $start_a] edges t0
                set sum [expr {$sum + [review::mean_period [review::edge_window $edges $t0 8]]}]
            }
            set toggle $sum
            set toggle_from $cards
        }
    }
    if {$toggle eq ""} {
        error "no card set ran both held-b_out cases, so the toggle period is unknown"
    }
    set second {}
    foreach cards $card_sets {
        lappend second [core_job $cards a_stopped [dict merge $common_a {dco stop}]] \
            [core_job $cards a_toggled [dict merge $common_a [list bout $toggle bout_start [dict get $corner run_by]]]]
    }
    set results [dict merge $results [run_all $second]]
}

puts ""
puts "Schematic at tt, 1.0 V, 27 C, gear, reltol 1e-4, trtol $decks::trtol."

# --------------------------------------------------------------------------
# Part a: SCO period against the DCO's state
# --------------------------------------------------------------------------

if {"a" in $parts} {
    puts ""
    puts [format "Part a: grosc_core, SCO at %.2f pF, codes 256 and 64, %d SCO periods from %.0f us after RUN." \
        [expr {$load * 1e12}] $count_a [expr {$start_a * 1e6}]]
    puts [format "b_out toggles from a source through 10 kOhm every %.3f us, the mean of the held DCO periods (%s)," \
        [expr {$toggle / 2 * 1e6}] [decks::label $toggle_from]]
    puts [format "from %.0f us on, after RUN; it is not locked to the DCO's edges." [expr {[dict get $corner run_by] * 1e6}]]
    set cases {a_stopped a_low a_toggled a_high}
    foreach cards $card_sets {
        puts ""
        set names [lmap case $cases {string cat ${cards}_ $case}]
        if {![ran $results $names]} {
            puts "[decks::label $cards]: not all four cases ran, no comparison."
            continue
        }
        puts "[decks::label $cards]:"
        puts [format "%-10s %14s %14s %16s %18s" DCO "DCO period us" "SCO period us" "against stopped" "worst cycle, ns"]
        foreach name $names {
            lassign [edges_after_run $results $name v(stap) $start_a] edges t0
            set sco($name) [review::edge_window $edges $t0 $count_a]
        }
        set means {}
        set reference ${cards}_a_stopped
        foreach case $cases name $names {
            if {$case eq "a_stopped"} {
                set dco stopped
            } else {
                lassign [edges_after_run $results $name v(dtap) $start_a] edges t0
                set dco [format %.4f [expr {1e6 * [review::mean_period [review::edge_window $edges $t0 8]]}]]
            }
            set mean [review::mean_period $sco($name)]
            lappend means $mean
            set cycle_differences {}
            foreach this [review::periods $sco($name)] other [review::periods $sco($reference)] {
                lappend cycle_differences [expr {$this - $other}]
            }
            puts [format "%-10s %14s %14.5f %13.2f ns %18.2f" [string range $case 2 end] $dco [expr {$mean * 1e6}] \
                [expr {($mean - [review::mean_period $sco($reference)]) * 1e9}] \
                [expr {[measure::largest_abs $cycle_differences] * 1e9}]]
        }
        set largest [review::spread $means]
        puts [format "largest difference of the four SCO periods: %.2f ns (limit %.0f ns): %s" \
            [expr {$largest * 1e9}] [expr {$limit_a * 1e9}] [expr {$largest <= $limit_a ? "within" : "OUTSIDE"}]]
        if {$largest > $limit_a} {
            incr failures
        }
    }
}

# --------------------------------------------------------------------------
# Part b: two free-running rings
# --------------------------------------------------------------------------

if {"b" in $parts} {
    puts ""
    puts [format "Part b: bias and two rings, ring A at %.2f pF, ring B at %.2f pF plus the extra," \
        [expr {$load * 1e12}] [expr {$load * 1e12}]]
    puts [format "%d periods of ring A from %.0f us after RUN. Slopes from each ring alone, the other held in reset." \
        $count_b [expr {$start_b * 1e6}]]
    foreach cards $card_sets {
        puts ""
        set pairs [lmap extra $extras {format "%s_b_pair_%.0ff" $cards [expr {$extra * 1e15}]}]

        # A ring whose own pair of runs stopped takes its slope across the
        # rings, which are the same netlist: one at 5.75 pF, the other at
        # 5.79 pF, each alone.
        array unset alone
        foreach ring {a b} {
            foreach extra [list 0 $slope_step] {
                set name [format "%s_b_alone_%s_%.0ff" $cards $ring [expr {$extra * 1e15}]]
                if {[dict get $results $name status] eq "ok"} {
                    lassign [edges_after_run $results $name v(tap$ring) $start_b] edges t0
                    set alone($ring,$extra) [review::mean_period [review::edge_window $edges $t0 $count_b]]
                }
            }
        }
        puts "[decks::label $cards]:"
        set slopes 1
        foreach ring {a b} other {b a} {
            set pair {}
            foreach {light heavy} [list $ring $ring $other $ring $ring $other] {
                if {$pair eq "" && [info exists alone($light,0)] && [info exists alone($heavy,$slope_step)]} {
                    set pair [list $light $heavy]
                }
            }
            if {$pair eq ""} {
                puts "ring $ring: no single-ring pair of runs, no slope"
                set slopes 0
                continue
            }
            lassign $pair light heavy
            set slope($ring) [expr {($alone($heavy,$slope_step) - $alone($light,0)) / $slope_step}]
            puts [format "ring %s: %.5f us with ring %s alone at %.2f pF, %.5f us with ring %s alone at %.2f pF, slope %.4f ns/fF" \
                $ring [expr {$alone($light,0) * 1e6}] $light [expr {$load * 1e12}] [expr {$alone($heavy,$slope_step) * 1e6}] \
                $heavy [expr {($load + $slope_step) * 1e12}] [expr {$slope($ring) * 1e-6}]]
        }
        if {!$slopes} {
            continue
        }
        puts [format "%-8s %12s %16s %16s %8s %15s   %s" extra "beat ns/cyc" "expected, A's" "expected, B's" ratio \
            "phase at start" "beat over each third of the window, ns/cyc (phase at its start, ns)"]
        foreach extra [concat $extras long] name [concat $pairs ${cards}_b_pair_2f_long] {
            set count $count_b
            if {$extra eq "long"} {
                set extra 2e-15
                set count $count_long
            }
            set label [format "%3.0f fF" [expr {$extra * 1e15}]]
            if {$count != $count_b} {
                append label ", $count"
            }
            if {[dict get $results $name status] ne "ok"} {
                lassign [dict get $results $name stop] time element
                puts [format "%-8s  stopped at %.2f us, %s" $label [expr {$time * 1e6}] $element]
                continue
            }
            lassign [edges_after_run $results $name v(tapa) $start_b] edges_a t0
            lassign [edges_after_run $results $name v(tapb) $start_b] edges_b
            set beat [review::beat $edges_a $edges_b $t0 $count]
            set phases [review::phases $edges_a $edges_b $t0 $count]
            set expected_a [expr {$slope(a) * $extra}]
            set expected_b [expr {$slope(b) * $extra}]
            set ratio [expr {$extra > 0 ? [format %.3f [expr {$beat / $expected_b}]] : "-"}]

            # the beat over each third, to show how it moves with phase
            set window [review::edge_window $edges_a $t0 $count]
            set third [expr {$count / 3}]
            set thirds {}
            foreach k {0 1 2} {
                set from [lindex $window [expr {$k * $third}]]
                lappend thirds [format "%.2f (%.0f)" [expr {[review::beat $edges_a $edges_b $from $third] * 1e9}] \
                    [expr {[lindex $phases [expr {$k * $third}]] * 1e9}]]
            }
            puts [format "%-8s %12.3f %16.3f %16.3f %8s %12.2f ns   %s" $label [expr {$beat * 1e9}] \
                [expr {$expected_a * 1e9}] [expr {$expected_b * 1e9}] $ratio [expr {[lindex $phases 0] * 1e9}] [join $thirds ", "]]
            if {abs($extra - 2e-15) < 1e-18 && $count == $count_b} {
                set tolerance [expr {$floor_b + $share_b * abs($expected_b)}]
                set ok [expr {abs($beat - $expected_b) <= $tolerance}]
                puts [format "  2 fF pair drifts at %.3f ns/cycle against %.3f expected, tolerance %.3f: %s" \
                    [expr {$beat * 1e9}] [expr {$expected_b * 1e9}] [expr {$tolerance * 1e9}] \
                    [expr {$ok ? "drifts" : "OUTSIDE"}]]
                if {!$ok} {
                    incr failures
                }
            }
        }
    }
}

# --------------------------------------------------------------------------
# Part c: the 2 fF pair with the biases apart
# --------------------------------------------------------------------------

if {"c" in $parts} {
    puts ""
    puts [format "Part c: the 2 fF pair over %d periods from %.0f us after RUN, on the shared bias and with each ring" \
        $count_long [expr {$start_b * 1e6}]]
    puts "on a bias and supply of its own."
    puts [format "%-15s %-14s %12s %15s   %s" cards case "beat ns/cyc" "phase at start" \
        "beat over each third of the window, ns/cyc (phase at its start, ns)"]
    foreach cards $card_sets {
        foreach name {b_pair_2f_long c_apart} label {"shared bias" "biases apart"} {
            set key ${cards}_$name
            if {[dict get $results $key status] ne "ok"} {
                lassign [dict get $results $key stop] time element
                puts [format "%-15s %-14s stopped at %.2f us, %s" [decks::label $cards] $label [expr {$time * 1e6}] $element]
                continue
            }
            lassign [edges_after_run $results $key v(tapa) $start_b] edges_a t0
            lassign [edges_after_run $results $key v(tapb) $start_b] edges_b
            set phases [review::phases $edges_a $edges_b $t0 $count_long]
            set window [review::edge_window $edges_a $t0 $count_long]
            set third [expr {$count_long / 3}]
            set thirds {}
            foreach k {0 1 2} {
                lappend thirds [format "%.2f (%.0f)" \
                    [expr {[review::beat $edges_a $edges_b [lindex $window [expr {$k * $third}]] $third] * 1e9}] \
                    [expr {[lindex $phases [expr {$k * $third}]] * 1e9}]]
            }
            puts [format "%-15s %-14s %12.3f %12.2f ns   %s" [decks::label $cards] $label \
                [expr {[review::beat $edges_a $edges_b $t0 $count_long] * 1e9}] [expr {[lindex $phases 0] * 1e9}] \
                [join $thirds ", "]]
        }
    }
}
exit [expr {$failures ? 1 : 0}]
