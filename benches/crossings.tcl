# ==========================================================================
# crossings.tcl: cell decks at the crossings of the corner ranges
# ==========================================================================

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parallel 2

    # MOS, resistor and capacitor sections, VDDA, VDDL and temperature
    variable crossings {
        ss_cold_low  {mos ss res wcs cap wcs vdda 0.9 vddl 1.08 temp 0}
        ss_cold_high {mos ss res wcs cap wcs vdda 1.1 vddl 1.32 temp 0}
        ff_hot_low   {mos ff res bcs cap bcs vdda 0.9 vddl 1.08 temp 70}
        ff_wcs       {mos ff res wcs cap wcs vdda 1.1 vddl 1.32 temp 70}
        ss_bcs       {mos ss res bcs cap bcs vdda 0.9 vddl 1.08 temp 0}
    }

    # The cell decks name VDDA vdd or vdda.
    variable supplies {vdd vdda vdda vdda vddl vddl}
}
source [file join $crossings::root tcl measure.tcl]

# --------------------------------------------------------------------------
# Cells and crossings
# --------------------------------------------------------------------------

proc crossings::cells {} {
    variable root
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root benches cells] *_tb.sp]] {
        lappend names [string range [file tail $path] 0 end-6]
    }
    return $names
}

proc crossings::crossing {name} {
    variable crossings
    if {![dict exists $crossings $name]} {
        error "unknown crossing \"$name\", not one of [dict keys $crossings]"
    }
    return [dict get $crossings $name]
}

# Cells and crossings named on the command line, all of a kind that is not named
proc crossings::selection {words} {
    variable crossings
    set all_cells [cells]
    set chosen_cells {}
    set chosen_crossings {}
    foreach word [split [join $words " "] " ,"] {
        if {$word eq ""} {
            continue
        }
        if {$word in $all_cells} {
            lappend chosen_cells $word
        } elseif {[dict exists $crossings $word]} {
            lappend chosen_crossings $word
        } else {
            error "\"$word\" is neither a cell ([join $all_cells {, }]) nor a crossing ([join [dict keys $crossings] {, }])"
        }
    }
    set picked {}
    foreach {all chosen} [list $all_cells $chosen_cells [dict keys $crossings] $chosen_crossings] {
        if {![llength $chosen]} {
            lappend picked $all
        } else {
            lappend picked [lmap name $all {expr {$name in $chosen ? $name : [continue]}}]
        }
    }
    return $picked
}

# --------------------------------------------------------------------------
# Corner block
# --------------------------------------------------------------------------

# The corner block runs from its ruled label to the first blank line. Every
# line in it is rewritten for CROSSING or the deck is refused, so that no
# corner setting unknown here survives into a copy. MOS, CAP, the
# temperature and both supplies must be set, and RES only where the deck
# loads the kit's resistors.
proc crossings::rewrite {text crossing} {
    variable supplies
    set corner [crossing $crossing]
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines {^\*\s*-+\s*corner\s*-+\s*$}]
    if {[llength $starts] != 1} {
        error "deck has [llength $starts] corner blocks, expected 1"
    }
    set first [expr {[lindex $starts 0] + 1}]
    set seen {}
    for {set k $first} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[string trim $line] eq ""} {
            break
        }
        if {[regexp {^(\.lib\s+\S*corner(MOSlv|RES|CAP)\.lib\s+)\S+(\s*)$} $line -> head kind tail]} {
            set key [dict get {MOSlv mos RES res CAP cap} $kind]
            set line "$head${key}_[dict get $corner $key]$tail"
        } elseif {[regexp {^(\.temp\s+)\S+(\s*)$} $line -> head tail]} {
            set key temp
            set line "$head[dict get $corner temp]$tail"
        } elseif {[regexp {^(\.param\s+(\w+)\s*=\s*)\S+(\s*)$} $line -> head name tail]} {
            if {![dict exists $supplies $name]} {
                error "unknown parameter \"$name\" in the corner block"
            }
            set key [dict get $supplies $name]
            set line "$head[dict get $corner $key]$tail"
        } else {
            error "unknown line in the corner block: \"$line\""
        }
        if {$key in $seen} {
            error "corner block sets $key twice"
        }
        lappend seen $key
        lset lines $k $line
    }
    foreach key {mos cap temp vdda vddl} {
        if {$key ni $seen} {
            error "corner block has no $key line"
        }
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------

# The figures are the unbroken run of "name = value" lines around the pass
# line, which leaves out the measure lines above the deck's blank echo.
proc crossings::figures {lines at} {
    set pattern {^\s*(\w+)\s*=\s*(\S+)\s*$}
    set from $at
    while {$from > 0 && [regexp $pattern [lindex $lines [expr {$from - 1}]]]} {
        incr from -1
    }
    set to $at
    while {$to < [llength $lines] - 1 && [regexp $pattern [lindex $lines [expr {$to + 1}]]]} {
        incr to
    }
    set figures {}
    foreach line [lrange $lines $from $to] {
        regexp $pattern $line -> name value
        lappend figures $name $value
    }
    return $figures
}

# A dict of pass, state, stop time and figures for the log TEXT. A stopped
# transient still prints a pass line from stale vectors, so a stop fails
# the run whatever that line says. A failed measure is left to the deck,
# which checks its measures, and every other ngspice error fails the run.
proc crossings::verdict {text pass_name {status 0}} {
    set result [dict create pass 0 state "" stop "" figures {}]
    if {[regexp -nocase -line {timestep too small.*$} $text line]} {
        if {[regexp {time\s*=\s*([-+0-9.eE]+)} $line -> time]} {
            dict set result stop $time
        }
        dict set result state "stopped: $line"
        return $result
    }
    foreach pattern {{^\s*Error\M(?!: measure).*$} {simulation\(s\) aborted.*$} {no such vector.*$}} {
        if {[regexp -line -- $pattern $text line]} {
            dict set result state "crashed: [string trim $line]"
            return $result
        }
    }
    if {$status ne "0"} {
        dict set result state "crashed: exit status $status"
        return $result
    }
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines "^\\s*$pass_name\\s*="]
    if {![llength $found]} {
        dict set result state "no $pass_name line"
        return $result
    }
    if {[llength $found] > 1} {
        dict set result state "$pass_name printed [llength $found] times"
        return $result
    }
    set at [lindex $found 0]
    if {![regexp "^\\s*$pass_name\\s*=\\s*(\\S+)\\s*$" [lindex $lines $at] -> value]
        || ![measure::finite $value] || ($value != 0.0 && $value != 1.0)} {
        dict set result state "garbled $pass_name line: \"[string trim [lindex $lines $at]]\""
        return $result
    }
    set figures [figures $lines $at]
    foreach {name figure} $figures {
        if {![measure::finite $figure]} {
            dict set result state "garbled figure: $name = $figure"
            return $result
        }
    }
    dict set result figures $figures
    dict set result pass [expr {$value == 1.0 ? 1 : 0}]
    dict set result state ran
    return $result
}

# Verdict from a run folder
proc crossings::read_run {folder pass_name} {
    set log [file join $folder ngspice.log]
    set rc [file join $folder ngspice.rc]
    if {![file exists $log]} {
        return [dict create pass 0 state "no log" stop "" figures {} cpu 0.0]
    }
    set text [read [set channel [open $log]]][close $channel]
    set status [expr {[file exists $rc] ? [string trim [read [set channel [open $rc]]][close $channel]] : "missing"}]
    set result [verdict $text $pass_name $status]
    set cpu 0.0
    set times [file join $folder ngspice.cpu]
    if {[file exists $times]} {
        set words [read [set channel [open $times]]][close $channel]
        if {[llength $words] == 2 && [string is double -strict [lindex $words 0]] && [string is double -strict [lindex $words 1]]} {
            set cpu [expr {[lindex $words 0] + [lindex $words 1]}]
        }
    }
    dict set result cpu $cpu
    return $result
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

# Each copy runs from the project root, as the decks themselves do, so that
# the root's .spiceinit sets one thread and the kit's model path, and the
# decks' relative netlist paths resolve.
proc crossings::start {job} {
    variable root
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder "[dict get $job cell]_tb.sp"]
    set channel [open $deck w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    set script {cd "$1"; TIMEFORMAT='%U %S'; { time ngspice -b "$2" > "$3/ngspice.log" 2>&1 ; } 2> "$3/ngspice.cpu";
        echo $? > "$3/ngspice.rc.part"; mv "$3/ngspice.rc.part" "$3/ngspice.rc"}
    set relative [string range $deck [string length $root]+1 end]
    exec env OMP_NUM_THREADS=1 bash -c $script bash $root $relative $folder &
}

proc crossings::run_jobs {jobs} {
    variable parallel
    set pending $jobs
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $parallel} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $job
            lappend running $job
        }
        after 500
        set still {}
        foreach job $running {
            if {[file exists [file join [dict get $job folder] ngspice.rc]]} {
                progress $job
            } else {
                lappend still $job
            }
        }
        set running $still
    }
}

proc crossings::progress {job} {
    set result [read_run [dict get $job folder] "[dict get $job cell]_pass"]
    puts [format "finished %-7s %-13s pass %d, %.0f s CPU, %s" [dict get $job cell] [dict get $job crossing] \
        [dict get $result pass] [dict get $result cpu] [dict get $result state]]
    flush stdout
}

# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

proc crossings::checksums {} {
    variable root
    set lines {}
    foreach path [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]] {
        set digest [lindex [exec md5sum $path] 0]
        lappend lines [format "  %-18s %s" [file tail $path] [string range $digest 0 7]]
    }
    return $lines
}

proc crossings::main {words} {
    variable root
    lassign [selection $words] cells names
    set base [file join $root build crossings]
    file mkdir $base

    # Every copy is made before the first run, so that a deck the rewrite
    # refuses stops the sweep before any ngspice starts.
    set jobs {}
    foreach cell $cells {
        set source [file join $root benches cells "${cell}_tb.sp"]
        set text [read [set channel [open $source]]][close $channel]
        foreach name $names {
            lappend jobs [dict create cell $cell crossing $name folder [file join $base "${cell}_$name"] \
                deck [rewrite $text $name]]
        }
    }

    puts "Schematic cell decks on the kit's cards, each copy changed in its corner block alone,"
    puts "run as ngspice -b from the project root, at most 2 at once, one thread each."
    puts "Netlists, md5 first eight digits:"
    puts [join [checksums] \n]
    puts ""
    flush stdout
    run_jobs $jobs

    # ---- one line a run ----
    set failures 0
    set total 0.0
    set record {}
    puts ""
    puts [format "%-7s %-13s %4s %8s %8s  %s" cell crossing pass "CPU s" stopped state]
    foreach job $jobs {
        set result [read_run [dict get $job folder] "[dict get $job cell]_pass"]
        set stopped [expr {[string match stopped* [dict get $result state]] ? "yes" : "no"}]
        if {![dict get $result pass]} {
            incr failures
        }
        set total [expr {$total + [dict get $result cpu]}]
        set line [format "%-7s %-13s %4d %8.1f %8s  %s" [dict get $job cell] [dict get $job crossing] \
            [dict get $result pass] [dict get $result cpu] $stopped [dict get $result state]]
        puts $line
        lappend record $line
        dict set job result $result
        lappend done $job
    }

    # ---- figures of each run ----
    foreach job $done {
        set figures [dict get $job result figures]
        if {![llength $figures]} {
            continue
        }
        puts ""
        puts "[dict get $job cell] at [dict get $job crossing]:"
        foreach {name value} $figures {
            puts [format "  %-36s %s" $name $value]
        }
    }

    puts ""
    puts [format "%d runs, %d failed or without a clean pass line, %.0f s CPU" [llength $jobs] $failures $total]
    set channel [open [file join $base record.txt] w]
    puts $channel [join [list "Netlists, md5 first eight digits:" {*}[checksums] "" {*}$record] \n]
    close $channel
    return [expr {$failures ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} code]} {
        puts stderr "crossings: $code"
        exit 2
    }
    exit $code
}
