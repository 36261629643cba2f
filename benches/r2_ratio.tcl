# ==========================================================================
# r2_ratio.tcl: ring-to-ring ratio drift over mismatch samples
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]

set samples $argv
if {![llength $samples]} {
    for {set sample 1} {$sample <= 20} {incr sample} {
        lappend samples $sample
    }
}
foreach sample $samples {
    if {![string is integer -strict $sample] || $sample < 1} {
        error "a sample is a positive integer, not \"$sample\""
    }
}
set folder [file join $decks::root build review r2]

# R2_CARDS=standin runs every point on the stand-in cards, to set the
# gate current's part of the drift apart
set cards_wanted kit
if {[info exists env(R2_CARDS)] && $env(R2_CARDS) ne ""} {
    set cards_wanted $env(R2_CARDS)
    decks::label $cards_wanted
}
set subfolder [expr {$cards_wanted eq "kit" ? "kit" : "standin_all"}]
set reread [expr {[info exists env(R2_REREAD)] && $env(R2_REREAD) eq "1"}]
decks::take_snapshot [file join $folder [expr {$reread ? "netlist_reread" : "netlist"}]]

# the typical die's codes trimmed at 27 C and 1.0 V (trim corners note, section 4)
set temps   {0 27 70}
set trim_at 27
set co      245
set cm      57
set sensor  5.75e-12
set settle  0.75e-3
set count   6
set period  28e-6

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

# Each sample runs with b_out held low at the three temperatures on one
# netlist, so its seed draws the same die at each. The typical die also
# runs with b_out held high, which gives the DCO's step for the duty.
proc job {name sample temp bout} {
    global folder subfolder cards_wanted co cm sensor settle count period
    set corner [decks::corner tt [dict create temp $temp run_by 0.42e-3 sample $sample]]
    set stop [expr {[dict get $corner run_by] + $settle + ($count + 2) * $period}]
    set file [file join $folder $subfolder $name.txt]
    set options [dict create corner $corner cards $cards_wanted co $co cm $cm sco $sensor bout $bout stop $stop \
        vectors {v(stap) v(dtap) v(run)} file $file]
    set title [format "grosc rings, %s, b_out %s, %.0f C" \
        [expr {$sample eq "" ? "typical die" : "mismatch sample $sample"}] $bout $temp]
    return [dict create name $name folder [file join $folder $subfolder] cards $cards_wanted file $file corner $corner \
        sample $sample temp $temp bout $bout deck [decks::core $title $options]]
}

set jobs {}
foreach temp $temps {
    lappend jobs [job typical_low_t$temp "" $temp low] [job typical_high_t$temp "" $temp high]
}
foreach sample $samples {
    foreach temp $temps {
        lappend jobs [job sample${sample}_t$temp $sample $temp low]
    }
}

# R2_REREAD=1 reads the files of an earlier run instead of running again,
# those of the stand-in cards first, which exist only where the kit's stopped
if {$reread} {
    set results {}
    foreach job $jobs {
        set file [file join $folder standin [file tail [dict get $job file]]]
        set card_set standin
        if {$cards_wanted eq "standin" || ![file isfile $file]} {
            set file [dict get $job file]
            set card_set $cards_wanted
        }
        if {![file isfile $file]} {
            error "no earlier run of [dict get $job name]"
        }
        lappend results [dict create file $file cards $card_set]
    }
} elseif {$cards_wanted eq "standin"} {
    set results {}
    foreach job $jobs result [decks::run_jobs $jobs] {
        decks::report $result
        if {[dict get $result status] ne "ok"} {
            error "[dict get $job name] stopped on the stand-in cards"
        }
        lappend results [dict merge $result [dict create file [dict get $job file]]]
    }
} else {
    set results [decks::run_kit_first $jobs [file join $folder standin]]
}

# --------------------------------------------------------------------------
# Periods
# --------------------------------------------------------------------------

# Mean SCO and DCO periods over COUNT cycles from SETTLE after RUN, and
# the change of the ratio from the window's first half to its second.
proc periods {job file} {
    global settle count
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set table [measure::read_table $file]
    set start [expr {[decks::run_time $table $corner] + $settle}]
    set result [dict create]
    foreach ring {sco dco} vector {v(stap) v(dtap)} {
        set window [review::edge_window [decks::edges $table $vector $vdd] $start $count]
        dict set result $ring [review::mean_period $window]
        set half [expr {$count / 2}]
        dict set result ${ring}_first [review::mean_period [lrange $window 0 $half]]
        dict set result ${ring}_second [review::mean_period [lrange $window $half end]]
    }
    dict set result settling [expr {[dict get $result sco_second] / [dict get $result dco_second]
        - [dict get $result sco_first] / [dict get $result dco_first]}]
    return $result
}

foreach job $jobs result $results {
    set name [dict get $job name]
    set figures($name) [periods $job [dict get $result file]]
    set cards($name) [dict get $result cards]
}

# --------------------------------------------------------------------------
# Duty and drift
# --------------------------------------------------------------------------

# The duty is (Tsco - Tlow) / (Thigh - Tlow), each sample's own Tlow and
# the typical die's DCO step at that temperature. The drift is the duty's
# move from the trim temperature, the codes held.
foreach temp $temps {
    set low  [dict get $figures(typical_low_t$temp) dco]
    set high [dict get $figures(typical_high_t$temp) dco]
    set step($temp) [expr {$high - $low}]
    set duty(typical,$temp) [review::duty [dict get $figures(typical_low_t$temp) sco] $low $high]
}

proc sample_duty {sample temp} {
    global figures step
    set periods $figures(sample${sample}_t$temp)
    set low [dict get $periods dco]
    return [review::duty [dict get $periods sco] $low [expr {$low + $step($temp)}]]
}

puts ""
puts "Schematic, grosc_core, tt, 1.0 V, SCO at [expr {$sensor * 1e12}] pF, Co $co, Cm $cm, b_out held low through 10 kOhm,"
puts "gear, reltol 1e-4, trtol $decks::trtol. Mean periods over $count cycles of each ring from\
[format %.0f [expr {$settle * 1e6}]] us after RUN."
puts "Drift is the duty's move from $trim_at C with the codes held, in %FS (a duty span of 0.6)."
puts ""
puts [format "%-9s %8s %11s %11s %9s %10s %12s  %s" die "T C" "SCO us" "DCO us" duty "drift %FS" "settling ppm" cards]
proc row {label name temp duty drift} {
    global figures cards
    set periods $figures($name)
    puts [format "%-9s %8.0f %11.5f %11.5f %9.5f %10s %12.1f  %s" $label $temp \
        [expr {[dict get $periods sco] * 1e6}] [expr {[dict get $periods dco] * 1e6}] $duty $drift \
        [expr {[dict get $periods settling] * 1e6}] [decks::label $cards($name)]]
}
foreach temp $temps {
    row typical typical_low_t$temp $temp $duty(typical,$temp) \
        [format %+.4f [review::fs_pct $duty(typical,$temp) $duty(typical,$trim_at)]]
}

set mixed {}
foreach sample $samples {
    set used [lsort -unique [lmap temp $temps {set cards(sample${sample}_t$temp)}]]
    if {[llength $used] != 1} {
        lappend mixed $sample
    }
    set reference [sample_duty $sample $trim_at]
    foreach temp $temps {
        set value [sample_duty $sample $temp]
        set drift [review::fs_pct $value $reference]
        set excess [expr {$drift - [review::fs_pct $duty(typical,$temp) $duty(typical,$trim_at)]}]
        if {$sample ni $mixed} {
            lappend drifts($temp) $drift
            lappend excesses($temp) $excess
        }
        if {$temp == $trim_at && $cards(sample${sample}_t$temp) eq $cards(typical_low_t$temp)} {
            lappend offsets [review::fs_pct $value $duty(typical,$trim_at)]
        }
        row "sample $sample" sample${sample}_t$temp $temp $value [format %+.4f $drift]
    }
}

puts ""
if {[llength $mixed]} {
    puts "Samples left out of the statistics, their temperatures on different card sets: $mixed"
}
lassign [review::mean_sigma $offsets] mean sigma
puts [format "offset at %d C from the typical die, %d samples: mean %+.3f %%FS, sigma %.3f %%FS" \
    $trim_at [llength $offsets] $mean $sigma]
foreach temp $temps {
    if {$temp == $trim_at} {
        continue
    }
    if {![info exists drifts($temp)] || [llength $drifts($temp)] < 2} {
        error "fewer than two samples on one card set at $temp C"
    }
    lassign [review::mean_sigma $drifts($temp)] mean sigma
    lassign [review::mean_sigma $excesses($temp)] excess_mean excess_sigma
    puts [format "drift at %2d C, %d samples: mean %+.4f %%FS, sigma %.4f %%FS, worst %+.4f %%FS;\
beyond the typical die's: sigma %.4f %%FS, |mean| + 3 sigma %.4f %%FS" $temp [llength $drifts($temp)] \
        $mean $sigma [measure::largest_abs $drifts($temp)] $excess_sigma \
        [expr {abs($excess_mean) + 3 * $excess_sigma}]]
}
