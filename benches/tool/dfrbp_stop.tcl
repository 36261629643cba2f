# ==========================================================================
# dfrbp_stop.tcl: the kit's flip-flop under slow edges, both card sets
# ==========================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl standin.tcl]

namespace eval stop {
    variable edges   {10e-9 100e-9 1e-6 3e-6}
    variable offsets {-100e-9 -50e-9 -20e-9 0 20e-9 50e-9 100e-9}
    variable vdd     1.2
    variable reset   100e-9
    variable hold    1e-6
    variable tail    500e-9
}

# --------------------------------------------------------------------------
# One case
# --------------------------------------------------------------------------

proc stop::case_name {edge offset} {
    return [format "edge_%gns_offset_%+gns" [expr {$edge * 1e9}] [expr {$offset * 1e9}]]
}

# Times of one case: the mid-points of two clock cycles' edges (rise, fall,
# rise, fall) and the stop. D rises around the first rising edge and falls
# around the second, so that the flip-flop takes a 1 and then a 0.
proc stop::timing {edge} {
    variable reset
    variable hold
    variable tail
    variable offsets
    set lead [expr {-[tcl::mathfunc::min {*}$offsets]}]
    set times [list [expr {2 * $reset + $lead + $edge / 2}]]
    foreach step {1 2 3} {
        lappend times [expr {[lindex $times end] + $edge + $hold}]
    }
    return [list {*}$times [expr {[lindex $times end] + $edge / 2 + $tail}]]
}

proc stop::number {value} {
    return [format %.6g $value]
}

# A pwl source through points of ramps of width EDGE centred on TIMES,
# starting at 0 and toggling between 0 and VDD.
proc stop::ramps {edge times} {
    variable vdd
    set half [expr {$edge / 2}]
    set level 0
    set points [list 0 0]
    foreach time $times {
        lappend points [number [expr {$time - $half}]] $level
        set level [expr {$level == 0 ? $vdd : 0}]
        lappend points [number [expr {$time + $half}]] $level
    }
    return "pwl([join $points])"
}

proc stop::deck_text {cards edge offset} {
    variable vdd
    variable reset
    variable hold
    global env
    lassign [timing $edge] rise1 fall1 rise2 fall2 end
    set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set data [list [expr {$rise1 + $offset}] [expr {$rise2 + $offset}]]

    set lines [list "* sg13g2_dfrbp_1, clock edge [number $edge] s, D offset [number $offset] s" \
        ".lib [file join $cards cornerMOSlv.lib] mos_tt" \
        ".include $stdcell" \
        ".option reltol=1e-4 method=gear" \
        ".temp 27" \
        "" \
        "* supply, reset, clock and D, each through its source impedance" \
        "vsupply supply 0 $vdd" \
        "rsupply supply vdd 10" \
        "csupply vdd 0 1n" \
        "vreset reset_src 0 pwl(0 0 [number $reset] 0 [number [expr {$reset + 10e-9}]] $vdd)" \
        "rreset reset_src reset_b 10k" \
        "vclock clock_src 0 [ramps $edge [list $rise1 $fall1 $rise2 $fall2]]" \
        "rclock clock_src clk 10k" \
        "vdata data_src 0 [ramps $edge $data]" \
        "rdata data_src d 10k" \
        "" \
        "* flip-flop and its next stages" \
        "xff q qn clk d reset_b vdd 0 sg13g2_dfrbp_1" \
        "xq  yq  q  vdd 0 sg13g2_inv_1" \
        "xqn yqn qn vdd 0 sg13g2_inv_1" \
        "" \
        ".control" \
        "save time v(q) v(qn)" \
        "tran 10n [number $end]" \
        "let end_time = time\[length(time) - 1\]" \
        "echo \"end_time = \$&end_time\"" \
        "meas tran q_first find v(q) at=[number [expr {$fall1 - ($edge + $hold) / 2}]]" \
        "meas tran q_second find v(q) at=[number [expr {$fall2 - ($edge + $hold) / 2}]]" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Classifies one log: a stop with its time and element, or a finished run
# with the captured Q. Any other outcome fails.
proc stop::outcome {log end} {
    if {[regexp -line {Timestep too small; time = ([^,]+), timestep = [^:]+: trouble with (.*)$} $log -> time element]} {
        return [dict create stopped 1 time $time element [string trim $element]]
    }
    set errors [standin::error_lines $log]
    if {[llength $errors]} {
        error "ngspice failed: [lindex $errors 0]"
    }
    if {![regexp -line {^end_time = (\S+)$} $log -> last] || ![string is double -strict $last]} {
        error "no end time in the log"
    }
    if {abs($last - $end) > 1e-6 * $end} {
        error "the run ended at $last s, not at $end s"
    }
    set captured {}
    foreach name {q_first q_second} {
        if {![regexp -line "^${name}\\s*=\\s*(\\S+)" $log -> q] || ![string is double -strict $q]} {
            error "no $name in the log"
        }
        lappend captured $q
    }
    return [dict create stopped 0 q $captured]
}

# --------------------------------------------------------------------------
# Running the grid
# --------------------------------------------------------------------------

proc stop::start {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set script {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1}
    return [open |[list sh -c $script sh $folder $deck [file join $folder $name.log]] r]
}

# A stop is read from the log, not from ngspice's exit status.
proc stop::finish {channel folder name end} {
    read $channel
    catch {close $channel}
    set log [file join $folder $name.log]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[catch {outcome $text $end} result]} {
        error "$name: $result (see $log)"
    }
    return $result
}

proc stop::main {} {
    variable edges
    variable offsets
    variable vdd
    global root env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {![info exists env(STANDIN_CARDS)] || $env(STANDIN_CARDS) eq ""} {
        set env(STANDIN_CARDS) [standin::default_cards]
    }

    # one run folder per card set, the copy checked in the stand-in's
    set base [file join $root build tool dfrbp_stop]
    file delete -force $base
    set cards(kit)     [standin::kit_models]
    set cards(standin) [file normalize $env(STANDIN_CARDS)]
    foreach set {kit standin} {
        set folder($set) [file join $base $set]
        file mkdir $folder($set)
    }
    standin::prepare_cards $cards(standin) $folder(standin)
    standin::write_spiceinit $folder(kit)

    # two ngspice at once, the two card sets of one case
    set rows {}
    foreach edge $edges {
        foreach offset $offsets {
            set name [case_name $edge $offset]
            set end [lindex [timing $edge] end]
            foreach set {kit standin} {
                set channel($set) [start $folder($set) $name [deck_text $cards($set) $edge $offset]]
            }
            set row [dict create name $name edge $edge offset $offset]
            foreach set {kit standin} {
                dict set row $set [finish $channel($set) $folder($set) $name $end]
            }
            lappend rows $row
        }
    }

    # table of cases
    puts ""
    puts [format "%-8s %-8s  %-34s %-34s" edge offset "kit cards" "stand-in cards"]
    foreach row $rows {
        set cells {}
        foreach set {kit standin} {
            set result [dict get $row $set]
            if {[dict get $result stopped]} {
                lappend cells [format "stopped at %.4g us" [expr {[dict get $result time] * 1e6}]]
            } else {
                lappend cells [format "ran, Q = %.2f then %.2f V" {*}[dict get $result q]]
            }
        }
        puts [format "%-8s %-8s  %-34s %-34s" "[number [expr {[dict get $row edge] * 1e9}]] ns" \
            "[number [expr {[dict get $row offset] * 1e9}]] ns" {*}$cells]
    }

    # counts and stopped cases
    puts ""
    set total [llength $rows]
    foreach set {kit standin} label {"kit cards" "stand-in cards"} {
        set stopped 0
        foreach row $rows {
            incr stopped [dict get $row $set stopped]
        }
        puts "$label: stopped = $stopped of $total"
        foreach row $rows {
            set result [dict get $row $set]
            if {[dict get $result stopped]} {
                puts [format "  edge %s ns, offset %s ns: stopped at %s s, trouble with %s" \
                    [number [expr {[dict get $row edge] * 1e9}]] [number [expr {[dict get $row offset] * 1e9}]] \
                    [dict get $result time] [dict get $result element]]
            }
        }
    }
    puts "sg13g2_dfrbp_1, tt, 27 C, $vdd V, gear, reltol 1e-4, one ngspice run a case, runs in $base"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stop::main} message]} {
        puts stderr "dfrbp_stop: $message"
        exit 1
    }
}
