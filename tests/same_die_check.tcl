# ==========================================================================
# same_die_check.tcl: one mismatch seed draws one die across runs
# ==========================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] benches ring_decks.tcl]

set folder [file join $decks::root build tests same_die]
decks::take_snapshot [file join $folder netlist]
set decks::parallel 3
set periods 6

# Runs a and b draw sample 5 with different Cm codes, changed through
# .param values only, and run c draws sample 6. b_out is held low, so the
# Cm code moves only the off plates on the DCO's node 1, and the SCO sees
# the DCO only through the shared mirror.
set cases {
    a {sample 5 co 245 cm 57}
    b {sample 5 co 245 cm 20}
    c {sample 6 co 245 cm 57}
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

set jobs {}
foreach {name case} $cases {
    set corner [decks::corner tt [dict create sample [dict get $case sample]]]
    set stop [expr {[dict get $corner run_by] + ($periods + 2) * 25e-6}]
    set file [file join $folder $name.txt]
    set options [dict create corner $corner cards kit co [dict get $case co] cm [dict get $case cm] \
        sco 5.75e-12 bout low stop $stop vectors {v(stap) v(run)} file $file]
    lappend jobs [dict create name $name folder $folder cards kit file $file corner $corner \
        deck [decks::core "grosc rings, sample [dict get $case sample], co [dict get $case co]" $options]]
}

foreach job $jobs result [decks::run_jobs $jobs] {
    decks::report $result
    if {[dict get $result status] ne "ok"} {
        puts "FAIL: run [dict get $job name] stopped on the kit's cards"
        exit 1
    }
}

# --------------------------------------------------------------------------
# Periods
# --------------------------------------------------------------------------

# The SCO's mean period over PERIODS cycles from its second edge after RUN
foreach job $jobs {
    set table [measure::read_table [dict get $job file]]
    set run [decks::run_time $table [dict get $job corner]]
    set edges [lmap edge [decks::edges $table v(stap) [dict get [dict get $job corner] vdd]] {
        expr {$edge >= $run ? $edge : [continue]}
    }]
    set window [review::edge_window [lrange $edges 1 end] $run $periods]
    set period([dict get $job name]) [review::mean_period $window]
    puts [format "run %s: SCO period %.6f us" [dict get $job name] [expr {$period([dict get $job name]) * 1e6}]]
}

# The same die must agree within the integration's reltol of 1e-4 of the
# period, which bounds the step error of an edge; another die must differ
# by ten times more.
set same  [expr {abs($period(a) - $period(b))}]
set other [expr {abs($period(a) - $period(c))}]
set bound [expr {1e-4 * $period(a)}]
puts [format "same sample: %.3f ns apart (bound %.3f ns); another sample: %.3f ns apart" \
    [expr {$same * 1e9}] [expr {$bound * 1e9}] [expr {$other * 1e9}]]
if {$same > $bound} {
    puts "FAIL: two runs of one sample differ by more than 1e-4 of the period"
    exit 1
}
if {$other < 10 * $bound} {
    puts "FAIL: another sample differs by less than ten times that bound"
    exit 1
}
puts "PASS: one seed drew one die"
