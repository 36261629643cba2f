# ==========================================================================
# standin_bound.tcl: kit cards against stand-in cards, bias and periods
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]

set folder [file join $decks::root build review standin_bound]
decks::take_snapshot [file join $folder netlist]
set corner [decks::corner tt]
set vdd    [dict get $corner vdd]
set settle 1.0e-3
set count  6
set period 25e-6

# The lines' start-up transient decays with a time constant of about
# 230 us, so the window opens 1.0 ms after RUN. b_out low with the SCO at
# 5.0 pF and b_out high with it at 6.5 pF give both SCO periods and both
# DCO periods at codes 256 and 64.
set cases {
    low  {bout low  sco 5.0e-12}
    high {bout high sco 6.5e-12}
}
set vectors {v(ibias) v(xcore.xbias.pdiode) v(xcore.nbs) v(xcore.nbd) v(xcore.pbs) v(xcore.pbd)
    v(stap) v(dtap) v(run) i(vsco) i(vdco)}
set stop [expr {[dict get $corner run_by] + $settle + ($count + 2) * $period}]

set jobs {}
foreach cards {kit standin} {
    foreach {case values} $cases {
        set name "${cards}_$case"
        set run_folder [file join $folder $cards]
        set file [file join $run_folder $name.txt]
        set options [dict merge [dict create corner $corner cards $cards co 256 cm 64 split 1 stop $stop \
            vectors [join $vectors] file $file] $values]
        lappend jobs [dict create name $name folder $run_folder cards $cards file $file \
            deck [decks::core "grosc core, stand-in bound, b_out $case, [decks::label $cards]" $options]]
    }
}

# The stand-in copy is built and checked before any run starts.
decks::prepare_standin [file join $folder standin]
set results [decks::run_jobs $jobs]
foreach result $results {
    decks::report $result
}

# --------------------------------------------------------------------------
# Figures of one run
# --------------------------------------------------------------------------

proc difference {table a b} {
    set result {}
    foreach x [measure::column $table $a] y [measure::column $table $b] {
        lappend result [expr {$x - $y}]
    }
    return $result
}

proc figures {file} {
    global corner vdd settle count
    set table [measure::read_table $file]
    set time [measure::column $table time]
    set t0 [expr {[decks::run_time $table $corner] + $settle}]
    set sco [decks::edges $table v(stap) $vdd]
    set dco [decks::edges $table v(dtap) $vdd]
    set values [dict create \
        t_sco [review::mean_period [review::edge_window $sco $t0 $count]] \
        t_dco [review::mean_period [review::edge_window $dco $t0 $count]] \
        nbs [review::cycle_average $time [difference $table v(xcore.nbs) v(ibias)] $sco $t0 $count] \
        nbd [review::cycle_average $time [difference $table v(xcore.nbd) v(ibias)] $dco $t0 $count] \
        pbs [review::cycle_average $time [difference $table v(xcore.pbs) v(xcore.xbias.pdiode)] $sco $t0 $count] \
        pbd [review::cycle_average $time [difference $table v(xcore.pbd) v(xcore.xbias.pdiode)] $dco $t0 $count] \
        i_sco [expr {-[review::cycle_average $time [measure::column $table i(vsco)] $sco $t0 $count]}] \
        i_dco [expr {-[review::cycle_average $time [measure::column $table i(vdco)] $dco $t0 $count]}]]
    dict set values nbs_nbd [expr {[dict get $values nbs] - [dict get $values nbd]}]
    dict set values pbs_pbd [expr {[dict get $values pbs] - [dict get $values pbd]}]
    return $values
}

# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

# A case counts only where both card sets ran it.
foreach job $jobs result $results {
    if {[dict get $result status] eq "ok"} {
        set value([dict get $job name]) [figures [dict get $job file]]
    }
}
set compared {}
foreach case {low high} {
    if {[info exists value(kit_$case)] && [info exists value(standin_$case)]} {
        lappend compared $case
    } else {
        puts "b_out $case: a run stopped (see above), so this case is not compared."
    }
}
if {![llength $compared]} {
    exit 1
}

puts ""
puts "Schematic, grosc_core at tt, 1.0 V, 27 C, codes 256 and 64, gear, reltol 1e-4, trtol $decks::trtol. Means over $count"
puts [format "whole cycles of each line's own ring from %.0f us after RUN. Offsets are line minus diode." [expr {$settle * 1e6}]]
puts ""
puts [format "%-28s %14s %14s %14s" figure "kit cards" "stand-in cards" difference]
foreach case $compared {
    foreach {key label scale unit} {
        nbs     "NBS offset"     1e3 mV
        nbd     "NBD offset"     1e3 mV
        nbs_nbd "NBS - NBD"      1e3 mV
        pbs     "PBS offset"     1e3 mV
        pbd     "PBD offset"     1e3 mV
        pbs_pbd "PBS - PBD"      1e3 mV
        i_sco   "SCO current"    1e9 nA
        i_dco   "DCO current"    1e9 nA
    } {
        set kit [dict get $value(kit_$case) $key]
        set standin [dict get $value(standin_$case) $key]
        set percent [expr {$unit eq "nA" ? [format " (%+.2f %%)" [expr {100 * ($standin - $kit) / $kit}]] : ""}]
        puts [format "%-28s %11.3f %2s %11.3f %2s %+11.3f %2s%s" "$label, b_out $case" \
            [expr {$kit * $scale}] $unit [expr {$standin * $scale}] $unit [expr {($standin - $kit) * $scale}] $unit $percent]
    }
}

puts ""
set periods {
    sco_5.0 low  t_sco "SCO period, 5.0 pF"
    sco_6.5 high t_sco "SCO period, 6.5 pF"
    dco_low low  t_dco "DCO period, b_out low"
    dco_high high t_dco "DCO period, b_out high"
}
foreach {key case vector label} $periods {
    if {$case ni $compared} {
        continue
    }
    foreach cards {kit standin} {
        set t($cards,$key) [dict get $value(${cards}_$case) $vector]
    }
    puts [format "%-28s %11.4f us %11.4f us %+11.2f ns (%+.3f %%)" $label [expr {$t(kit,$key) * 1e6}] \
        [expr {$t(standin,$key) * 1e6}] [expr {($t(standin,$key) - $t(kit,$key)) * 1e9}] \
        [expr {100 * ($t(standin,$key) - $t(kit,$key)) / $t(kit,$key)}]]
}
if {[llength $compared] < 2} {
    puts "The duty needs both cases, so it is not compared."
    exit 1
}
puts ""
foreach load {5.0 6.5} {
    foreach cards {kit standin} {
        set duty($cards) [review::duty $t($cards,sco_$load) $t($cards,dco_low) $t($cards,dco_high)]
    }
    puts [format "%-28s %14.5f %14.5f %+11.3f %%FS" "duty at $load pF" $duty(kit) $duty(standin) \
        [review::fs_pct $duty(standin) $duty(kit)]]
}
