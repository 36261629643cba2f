# ==========================================================================
# bias_lines.tcl: bias line offsets from their diodes, rings running
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]
source [file join $decks::root tcl lines.tcl]

set temps  [expr {[llength $argv] ? $argv : {0 27 70}}]
set folder [file join $decks::root build review bias]
decks::take_snapshot [file join $folder netlist]
set settle 1.0e-3
set count  4
set period 24e-6

# An operating point of a ring oscillator means nothing, so every figure is
# a mean over whole ring cycles of a transient. The lines' start-up
# transient decays with a time constant of about 230 us, so the window
# opens 1.0 ms after RUN, when about 1 % of it is left.
set vectors {v(ibias) v(xcore.xbias.pdiode) v(xcore.nbs) v(xcore.nbd) v(xcore.pbs) v(xcore.pbd)
    v(stap) v(dtap) v(run) i(vsco) i(vdco)}
set jobs {}
foreach temp $temps {
    set corner [decks::corner tt [dict create temp $temp run_by 0.42e-3]]
    set name "bias_${temp}c"
    set file [file join $folder kit $name.txt]
    set stop [expr {[dict get $corner run_by] + $settle + ($count + 2) * $period}]
    set options [dict create corner $corner cards kit co 256 cm 64 sco 5.75e-12 bout low split 1 \
        stop $stop vectors [join $vectors] file $file]
    lappend jobs [dict create name $name folder [file join $folder kit] cards kit file $file corner $corner \
        deck [decks::core "grosc core, bias lines at $temp C" $options]]
}
set results [decks::run_kit_first $jobs [file join $folder standin]]

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc difference {table a b} {
    return [lines::difference [measure::column $table $a] [measure::column $table $b]]
}

# Mean over COUNT cycles of the ring whose tap is TAP, from T0, and its
# change from the COUNT cycles before.
proc line_mean {table values tap vdd t0} {
    global count
    set time [measure::column $table time]
    set edges [decks::edges $table $tap $vdd]
    set now [review::cycle_average $time $values $edges $t0 $count]
    set span [expr {[review::mean_period [review::edge_window $edges $t0 $count]] * $count}]
    set before [review::cycle_average $time $values $edges [expr {$t0 - $span}] $count]
    return [list $now [expr {$now - $before}]]
}

puts ""
puts "Schematic on the kit's gate current, gear, reltol 1e-4, trtol $decks::trtol, grosc_core at tt and 1.0 V,"
puts "codes 256 and 64, b_out held low,"
puts [format "SCO at 5.75 pF. Means over %d whole cycles of each line's own ring from %.0f us after RUN;" $count [expr {$settle * 1e6}]]
puts "the drift is the change from the 4 cycles before. Offsets are line minus diode, in mV."
puts ""
puts [format "%5s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s  %s" "T C" NBS NBD NBS-NBD PBS PBD PBS-PBD \
    "IBIAS" "PDIODE" "I_SCO nA" "I_DCO nA" cards]
foreach job $jobs result $results {
    set corner [dict get $job corner]
    set vdd [dict get $corner vdd]
    set table [measure::read_table [dict get $result file]]
    set time [measure::column $table time]
    set t0 [expr {[decks::run_time $table $corner] + $settle}]

    lassign [line_mean $table [difference $table v(xcore.nbs) v(ibias)] v(stap) $vdd $t0] nbs nbs_drift
    lassign [line_mean $table [difference $table v(xcore.nbd) v(ibias)] v(dtap) $vdd $t0] nbd nbd_drift
    lassign [line_mean $table [difference $table v(xcore.pbs) v(xcore.xbias.pdiode)] v(stap) $vdd $t0] pbs pbs_drift
    lassign [line_mean $table [difference $table v(xcore.pbd) v(xcore.xbias.pdiode)] v(dtap) $vdd $t0] pbd pbd_drift
    lassign [line_mean $table [measure::column $table v(ibias)] v(stap) $vdd $t0] diode
    lassign [line_mean $table [measure::column $table v(xcore.xbias.pdiode)] v(stap) $vdd $t0] pdiode
    lassign [line_mean $table [measure::column $table i(vsco)] v(stap) $vdd $t0] isco
    lassign [line_mean $table [measure::column $table i(vdco)] v(dtap) $vdd $t0] idco
    set label [decks::label [dict get $result cards]]
    puts [format "%5s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %9.2f %9.2f %9.1f %9.1f  %s" \
        [dict get $corner temp] [expr {$nbs * 1e3}] [expr {$nbd * 1e3}] [expr {($nbs - $nbd) * 1e3}] \
        [expr {$pbs * 1e3}] [expr {$pbd * 1e3}] [expr {($pbs - $pbd) * 1e3}] [expr {$diode * 1e3}] \
        [expr {$pdiode * 1e3}] [expr {-$isco * 1e9}] [expr {-$idco * 1e9}] $label]
    puts [format "%5s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f  drift" "" [expr {$nbs_drift * 1e3}] [expr {$nbd_drift * 1e3}] \
        [expr {($nbs_drift - $nbd_drift) * 1e3}] [expr {$pbs_drift * 1e3}] [expr {$pbd_drift * 1e3}] \
        [expr {($pbs_drift - $pbd_drift) * 1e3}]]
}
