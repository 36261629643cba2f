# ==========================================================================
# line_kicks.tcl: bias line kicks and settling after RUN
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]
source [file join $decks::root tcl lines.tcl]

set names  [expr {[llength $argv] ? $argv : {tt ff}}]
set folder [file join $decks::root build review lines]
decks::take_snapshot [file join $folder netlist]

# The record runs 1.3 ms past RUN, well past the lines' settling. The
# settled window, the last eight cycles of each ring, fails the run if it
# moved by more than the band from the eight cycles before it.
set after  1.3e-3
set count  8
set band   0.5e-3
set before 20e-6

# node, the ring whose cycles set its means, and the diode it hangs from
set nodes {
    NBS    v(xcore.nbs)          v(stap) v(ibias)
    NBD    v(xcore.nbd)          v(dtap) v(ibias)
    PBS    v(xcore.pbs)          v(stap) v(xcore.xbias.pdiode)
    PBD    v(xcore.pbd)          v(dtap) v(xcore.xbias.pdiode)
    IBIAS  v(ibias)              v(stap) {}
    PDIODE v(xcore.xbias.pdiode) v(stap) {}
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

set vectors {v(ibias) v(xcore.xbias.pdiode) v(xcore.nbs) v(xcore.nbd) v(xcore.pbs) v(xcore.pbd)
    v(stap) v(dtap) v(run) v(xcore.xbias.bypassb)}
set jobs {}
foreach name $names {
    set corner [decks::corner $name]
    set case "lines_$name"
    set file [file join $folder kit $case.txt]
    set options [dict create corner $corner cards kit co 256 cm 64 sco 5.75e-12 bout low \
        stop [expr {[dict get $corner run_by] + $after}] vectors [join $vectors] file $file]
    lappend jobs [dict create name $case folder [file join $folder kit] cards kit file $file corner $corner \
        deck [decks::core "grosc core, bias line kicks, $name" $options]]
}
set results [decks::run_kit_first $jobs [file join $folder standin]]

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

puts ""
puts "Schematic, grosc_core, codes 256 and 64, b_out held low, SCO at 5.75 pF, gear, reltol 1e-4, trtol $decks::trtol."
puts "Each line's figures are means over whole cycles of its own ring, the diodes' over the SCO's, in V or mV."
puts [format "Before: the mean of the %.0f us before RUN. Settled: the mean of the last %d cycles. Drop and rise: the" \
    [expr {$before * 1e6}] $count]
puts "lowest and the highest cycle mean after RUN against the settled value, with the start of that cycle. p-p: the"
puts [format "largest peak-to-peak of one of the last %d cycles. Settles: where every later cycle mean stays within" $count]
puts [format "%.1f mV of the settled value. Times in us from RUN unless marked. Offset: settled line minus its diode." \
    [expr {$band * 1e3}]]
foreach job $jobs result $results {
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set table [measure::read_table [dict get $result file]]
    set time [measure::column $table time]
    set run [decks::run_time $table $corner]
    set bypass [lines::single_fall $time [measure::column $table v(xcore.xbias.bypassb)] [expr {$vdd / 2}] \
        "the bypass gate"]
    set figures [lines::table_figures $table $nodes $vdd $run [dict create count $count band $band before $before]]

    puts ""
    puts [format "%s: %s, %s passives, %.2f V, %.0f C, %s, %.0f s CPU; RUN at %.1f us, the bypass opens %.1f us later" \
        [dict get $corner name] [dict get $corner mos] [dict get $corner res] $vdd [dict get $corner temp] \
        [decks::label [dict get $result cards]] [dict get $result cpu] [expr {$run * 1e6}] \
        [expr {($bypass - $run) * 1e6}]]
    puts [format "%-7s %9s %9s %15s %15s %7s %8s %12s %8s" node "before V" "settled V" "drop mV (us)" \
        "rise mV (us)" "p-p mV" "settles" "from bypass" "offset"]
    foreach {label vector tap diode} $nodes {
        set line [dict get $figures $label]
        set offset [expr {[dict exists $line offset] ? [format %.3f [expr {[dict get $line offset] * 1e3}]] : ""}]
        set settled_at [dict get $line settled_at]
        puts [format "%-7s %9.5f %9.5f %7.3f (%5.0f) %7.3f (%5.0f) %7.2f %8.0f %12.0f %8s" $label \
            [dict get $line before] [dict get $line settled] \
            [expr {[dict get $line drop] * 1e3}] [expr {([dict get $line drop_at] - $run) * 1e6}] \
            [expr {[dict get $line rise] * 1e3}] [expr {([dict get $line rise_at] - $run) * 1e6}] \
            [expr {[dict get $line swing] * 1e3}] [expr {($settled_at - $run) * 1e6}] \
            [expr {($settled_at - $bypass) * 1e6}] $offset]
    }
}
