# ==========================================================================
# r1_ring.tcl: DCO node 1 rail distance and period against load
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]

set names [expr {[llength $argv] ? $argv : {tt ss ff ss_high ff_low}}]
set folder [file join $decks::root build review r1]
decks::take_snapshot [file join $folder netlist]

# top of both banks first: with b_out high it is the heaviest node 1
set loads  {{511 127} {384 96} {256 64} {128 32}}
set settle 350e-6
set count  5
set limit  2e-3
array set cap_scale {typ 1.0 wcs 1.1 bcs 0.9}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

# Every case runs on the kit's cards first, and again on the stand-in cards
# where it stops. The stand-in periods differ from the kit's by a tenth to
# a third, so a period against load holds only within one card set. The
# window opens 350 us after RUN, when the lines have settled.
set jobs {}
foreach name $names {
    set corner [decks::corner $name]
    set period [expr {36e-6 * [dict get $corner vdd] * $cap_scale([dict get $corner cap])}]
    set stop [expr {[dict get $corner run_by] + $settle + ($count + 2) * $period}]
    foreach load $loads {
        lassign $load co cm
        set case "${name}_co${co}_cm$cm"
        set file [file join $folder kit $case.txt]
        set options [dict create corner $corner cards kit co $co cm $cm bout high stop $stop \
            vectors {v(xcore.dtop) v(dtap) v(run)} file $file]
        lappend jobs [dict create name $case folder [file join $folder kit] cards kit file $file \
            corner $corner co $co cm $cm deck [decks::core "grosc DCO at co $co cm $cm, b_out high, $name" $options]]
    }
}
set results [decks::run_kit_first $jobs [file join $folder standin]]

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc case_figures {job} {
    global settle count
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set table [measure::read_table [dict get $job file]]
    set time [measure::column $table time]
    set node [measure::column $table v(xcore.dtop)]
    set run [decks::run_time $table $corner]
    set clock [review::edge_window [decks::edges $table v(dtap) $vdd] [expr {$run + $settle}] $count]
    set starts {}
    foreach start [review::edge_starts $time $node [expr {$vdd / 2}] [lindex $clock 0]] {
        if {[lindex $start 0] < [lindex $clock end]} {
            lappend starts $start
        }
    }
    set at_clock {}
    foreach edge $clock {
        lappend at_clock [measure::value_at $time $node $edge]
    }
    return [dict create period [review::mean_period $clock] spread [review::spread [review::periods $clock]] \
        start [measure::largest_abs [review::rail_distances $starts 0.0]] clock [measure::largest_abs $at_clock]]
}

puts ""
puts "Schematic, grosc_core, DCO with b_out held high through 10 kOhm, SCO at 5.75 pF, gear, reltol 1e-4, trtol $decks::trtol."
puts [format "Window: %d DCO periods from %.0f us after RUN. Worst over the window of node 1 at the start" \
    $count [expr {$settle * 1e6}]]
puts "of each rising edge (its lowest point) and at each rising clock edge, from VSS. Spread is the"
puts "largest minus the smallest period in the window."
set failures 0
puts ""
puts [format "%-8s %5s %5s %4s %4s %11s %10s %15s %15s  %s" \
    corner "vdd V" "T C" co cm "period us" "spread ns" "edge start mV" "at clock mV" cards]
foreach job $jobs result $results {
    set corner [dict get $job corner]
    set figures [case_figures [dict merge $job [dict create file [dict get $result file]]]]
    set cards [dict get $result cards]
    lappend periods([dict get $corner name]) [dict get $figures period]
    lappend card_sets([dict get $corner name]) $cards
    if {abs([dict get $figures start]) > $limit} {
        incr failures
    }
    puts [format "%-8s %5.2f %5.0f %4d %4d %11.4f %10.1f %15.3f %15.3f  %s" [dict get $corner name] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $job co] [dict get $job cm] \
        [expr {[dict get $figures period] * 1e6}] [expr {[dict get $figures spread] * 1e9}] \
        [expr {[dict get $figures start] * 1e3}] [expr {[dict get $figures clock] * 1e3}] [decks::label $cards]]
}

# The codes step by 128 and 32, equal steps of load, so a linear period
# steps equally; the bow is the largest distance from the straight line.
puts ""
puts "Period against load, where all four loads ran on one card set:"
foreach name $names {
    set used [lsort -unique $card_sets($name)]
    if {[llength $used] != 1} {
        puts [format "%-8s mixed card sets, no fit" $name]
        continue
    }
    set list $periods($name)
    set slope [review::fit_slope {3 2 1 0} $list]
    set mean_t [expr {[tcl::mathop::+ {*}$list] / 4.0}]
    set bow {}
    foreach k {3 2 1 0} t $list {
        lappend bow [expr {$t - ($mean_t + $slope * ($k - 1.5))}]
    }
    puts [format "%-8s %-15s step %.4f us, bow %+.2f ns (%.3f %% of the span)" $name [decks::label $used] \
        [expr {$slope * 1e6}] [expr {[measure::largest_abs $bow] * 1e9}] \
        [expr {100 * abs([measure::largest_abs $bow]) / (3 * $slope)}]]
}
puts ""
puts [format "edge start within %.0f mV of VSS: %s" [expr {$limit * 1e3}] [expr {$failures ? "NO, $failures cases" : "yes"}]]
exit [expr {$failures ? 1 : 0}]
