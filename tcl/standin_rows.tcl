# ==========================================================================
# standin_rows.tcl: stand-in figures against the specification's rows
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] standin.tcl]

# Figures "stand-in cards: BENCH.NAME = VALUE" of a stand-in log, as a dict.
proc standin::logged_figures {text bench} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp "^stand-in cards: $bench\\.(\\S+) = (\\S+)\\s*\$" $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "figure $bench.$name printed twice"
        }
        dict set figures $name [check_number $value "$bench.$name"]
    }
    return $figures
}

# One line per row of LIMITS whose figure belongs to BENCH, and the number
# of binding rows that the figures miss. A row without its figure fails.
proc standin::row_report {text bench limits} {
    set figures [logged_figures $text $bench]
    set lines {}
    set misses 0
    set rows 0
    foreach row [toml_entries $limits spec] {
        required $row {name figure} "a row of $limits"
        if {![string match "$bench.*" [dict get $row figure]]} {
            continue
        }
        incr rows
        set name  [dict get $row name]
        set key   [string range [dict get $row figure] [string length "$bench."] end]
        if {![dict exists $figures $key]} {
            error "the stand-in log holds no figure $bench.$key for row $name"
        }
        set value [dict get $figures $key]
        set low   [expr {[dict exists $row min] ? [check_number [dict get $row min] "$name min"] : "-inf"}]
        set high  [expr {[dict exists $row max] ? [check_number [dict get $row max] "$name max"] : "inf"}]
        set met   [expr {$value >= $low && $value <= $high}]
        set kind  [expr {[dict exists $row stretch] && [dict get $row stretch] ? "stretch" : "row"}]
        if {$kind eq "stretch"} {
            set verdict [expr {$met ? "met (stretch)" : "missed (stretch, gates nothing)"}]
        } elseif {$met} {
            set verdict met
        } else {
            set verdict MISSED
            incr misses
        }
        lappend lines [format "%-18s %s.%s = %-10s limits %s to %s  %s, stand-in cards" \
            $name $bench $key $value $low $high $verdict]
    }
    if {$rows == 0} {
        error "$limits holds no row on bench $bench"
    }
    return [list $lines $misses]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/standin_rows.tcl LOG BENCH LIMITS"
        exit 2
    }
    lassign $argv log bench limits
    if {![file isfile $log]} {
        puts stderr "stand-in log \"$log\" is missing"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {standin::row_report $text $bench $limits} result]} {
        puts stderr "stand-in rows: $result"
        exit 1
    }
    lassign $result lines misses
    puts [join $lines \n]
    puts "stand-in rows missed: $misses (listed, not gating)"
}
