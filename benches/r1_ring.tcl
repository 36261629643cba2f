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
set count  6
set limit  2e-3
array set cap_scale {typ 1.0 wcs 1.1 bcs 0.9}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

# The lines settle with a time constant of about 95 us after RUN, so the
# window opens 350 us after it.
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

puts ""
puts "Schematic, grosc_core, DCO with b_out held high through 10 kOhm, SCO at 5.75 pF, gear, reltol 1e-4."
puts [format "Window: %d DCO periods from %.0f us after RUN. Worst over the window of node 1 at the start" \
    $count [expr {$settle * 1e6}]]
puts "of each rising edge (its lowest point) and at each rising clock edge, from VSS."
puts ""
puts [format "%-8s %5s %5s %4s %4s %11s %10s %15s %15s  %s" \
    corner "vdd V" "T C" co cm "period us" "spread ns" "edge start mV" "at clock mV" cards]
set failures 0
foreach job $jobs {
    set result {}
    foreach candidate $results {
        if {[dict get $candidate name] eq [dict get $job name]} {
            set result $candidate
        }
    }
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set table [measure::read_table [dict get $result file]]
    set time [measure::column $table time]
    set node [measure::column $table v(xcore.dtop)]
    set run [decks::run_time $table $corner]
    set clock [review::edge_window [decks::edges $table v(dtap) $vdd] [expr {$run + $settle}] $count]

    set periods [review::periods $clock]
    set starts {}
    foreach start [review::edge_starts $time $node [expr {$vdd / 2}] [lindex $clock 0]] {
        if {[lindex $start 0] < [lindex $clock end]} {
            lappend starts $start
        }
    }
    set distances [review::rail_distances $starts 0.0]
    set at_clock {}
    foreach edge $clock {
        lappend at_clock [measure::value_at $time $node $edge]
    }
    set worst [measure::largest_abs $distances]
    if {abs($worst) > $limit} {
        incr failures
    }
    puts [format "%-8s %5.2f %5.0f %4d %4d %11.4f %10.1f %15.3f %15.3f  %s" \
        [dict get $corner name] $vdd [dict get $corner temp] [dict get $job co] [dict get $job cm] \
        [expr {[review::mean_period $clock] * 1e6}] [expr {[review::spread $periods] * 1e9}] \
        [expr {$worst * 1e3}] [expr {[measure::largest_abs $at_clock] * 1e3}] [decks::label [dict get $result cards]]]
}
puts ""
puts [format "rail distance within %.0f mV: %s" [expr {$limit * 1e3}] [expr {$failures ? "NO, $failures cases" : "yes"}]]
exit [expr {$failures ? 1 : 0}]
