# ==========================================================================
# lines.tcl: bias line kicks, drop and settling after RUN
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval lines {}

# --------------------------------------------------------------------------
# Whole cycles
# --------------------------------------------------------------------------

# The cycles between consecutive EDGES that lie wholly inside T0 to T1, as
# {start end} pairs.
proc lines::cycles {time edges t0 t1} {
    set t0 [measure::number $t0 T0]
    set t1 [measure::number $t1 T1]
    if {$t0 >= $t1} {
        error "T0 ($t0 s) must come before T1 ($t1 s)"
    }
    set edges [measure::numbers $edges EDGES]
    set previous -Inf
    foreach edge $edges {
        if {$edge <= $previous} {
            error "EDGES is not in time order at $edge s"
        }
        set previous $edge
    }
    set result {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        if {$start >= $t0 && $end <= $t1} {
            measure::inside $time $start
            measure::inside $time $end
            lappend result [list $start $end]
        }
    }
    if {![llength $result]} {
        error "no whole cycle between $t0 and $t1 s"
    }
    return $result
}

# Mean and peak-to-peak of VALUES over each whole cycle from T0 to T1, as
# {start end mean swing}. Both ends of a cycle are interpolated.
proc lines::cycle_figures {time values edges t0 t1} {
    lassign [measure::series $time $values VALUES] time values
    set result {}
    foreach cycle [cycles $time $edges $t0 $t1] {
        lassign $cycle start end
        set low  [measure::interpolate $time $values $start]
        set high $low
        set last [measure::interpolate $time $values $end]
        set low  [expr {min($low, $last)}]
        set high [expr {max($high, $last)}]
        set index [expr {[measure::index_before $time $start] + 1}]
        while {$index < [llength $time] && [lindex $time $index] < $end} {
            set value [lindex $values $index]
            set low  [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
            incr index
        }
        lappend result [list $start $end [measure::trapezoid_mean $time $values $start $end] [expr {$high - $low}]]
    }
    return $result
}

# --------------------------------------------------------------------------
# Figures of one line
# --------------------------------------------------------------------------

# The settled value is the mean of the last COUNT cycle means, and its
# drift the change from the COUNT cycles before. Returns {value swing
# drift}, the swing being the largest peak-to-peak of the last COUNT
# cycles.
proc lines::settled {cycles count} {
    set count [measure::count_argument $count COUNT 1]
    if {[llength $cycles] < 2 * $count} {
        error "[llength $cycles] whole cycles, the settled window and the one before it need [expr {2 * $count}]"
    }
    foreach part {before last} from [list end-[expr {2 * $count - 1}] end-[expr {$count - 1}]] \
        to [list end-$count end] {
        set means {}
        set swings {}
        foreach cycle [lrange $cycles $from $to] {
            lappend means [lindex $cycle 2]
            lappend swings [lindex $cycle 3]
        }
        set mean($part) [expr {[tcl::mathop::+ {*}$means] / double($count)}]
    }
    return [list $mean(last) [measure::largest $swings] [expr {$mean(last) - $mean(before)}]]
}

# The lowest and the highest cycle mean against FINAL, as {drop drop_at
# rise rise_at}, each time the start of its cycle. A drop below the
# settled value is negative.
proc lines::extremes {cycles final} {
    set final [measure::number $final FINAL]
    if {![llength $cycles]} {
        error "no cycles given"
    }
    lassign [lindex $cycles 0] start end mean
    set low  [list $mean $start]
    set high [list $mean $start]
    foreach cycle [lrange $cycles 1 end] {
        lassign $cycle start end mean
        if {$mean < [lindex $low 0]} {
            set low [list $mean $start]
        }
        if {$mean > [lindex $high 0]} {
            set high [list $mean $start]
        }
    }
    return [list [expr {[lindex $low 0] - $final}] [lindex $low 1] [expr {[lindex $high 0] - $final}] [lindex $high 1]]
}

# Start of the first cycle from which every cycle mean stays within BAND of
# FINAL to the end of the record. A record whose last cycle lies outside
# the band has not settled, which is an error.
proc lines::settle_time {cycles final band} {
    set final [measure::number $final FINAL]
    set band  [measure::number $band BAND]
    if {$band <= 0} {
        error "BAND must be positive, not $band"
    }
    if {![llength $cycles]} {
        error "no cycles given"
    }
    set from {}
    foreach cycle $cycles {
        lassign $cycle start end mean
        if {abs($mean - $final) > $band} {
            set from {}
        } elseif {$from eq ""} {
            set from $start
        }
    }
    if {$from eq ""} {
        error [format "the last cycle mean lies more than %.3g V from the settled value: not settled" $band]
    }
    return $from
}

# Every figure of one line. VALUES is sampled on TIME, EDGES are the rising
# edges of the ring whose cycles set the means, RUN the time RUN rose.
# OPTIONS: count (cycles of the settled window), band (volts), before (the
# span before RUN that is averaged, seconds). Returns a dict of before,
# settled, swing, drift, drop, drop_at, rise, rise_at and settled_at. A
# settled window that moved by more than the band from the one before
# fails.
proc lines::figures {time values edges run options} {
    set options [dict merge {count 8 band 0.5e-3 before 20e-6} $options]
    lassign [measure::series $time $values VALUES] time values
    set run [measure::number $run RUN]
    set span [measure::number [dict get $options before] BEFORE]
    if {$span <= 0} {
        error "the span before RUN must be positive, not $span"
    }
    set result [dict create before [measure::average $time $values [expr {$run - $span}] $run]]
    set cycles [cycle_figures $time $values $edges $run [lindex $time end]]
    lassign [settled $cycles [dict get $options count]] final swing drift
    if {abs($drift) > [dict get $options band]} {
        error [format "the settled window moved %.3g V from the one before it, more than the band: not settled" $drift]
    }
    dict set result settled $final
    dict set result swing $swing
    dict set result drift $drift
    foreach key {drop drop_at rise rise_at} value [extremes $cycles $final] {
        dict set result $key $value
    }
    dict set result settled_at [settle_time $cycles $final [dict get $options band]]
    return $result
}

# VALUES less REFERENCE, sample by sample.
proc lines::difference {values reference} {
    if {[llength $values] != [llength $reference]} {
        error "[llength $values] samples against [llength $reference]"
    }
    set result {}
    foreach a [measure::numbers $values VALUES] b [measure::numbers $reference REFERENCE] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Figures of every line in TABLE, a table of measure::read_table. NODES
# holds {label vector tap diode} for each, TAP being the ring whose rising
# crossings of VDD / 2 set the means and DIODE the vector the line's offset
# is taken from, or empty. Returns a dict of label to the figures of
# lines::figures, with offset (settled line minus diode) where a diode is
# named.
proc lines::table_figures {table nodes vdd run options} {
    if {![llength $nodes] || [llength $nodes] % 4} {
        error "NODES must hold {label vector tap diode} for each line, not \"$nodes\""
    }
    set time [measure::column $table time]
    foreach {label vector tap diode} $nodes {
        foreach name [list $vector $tap {*}$diode] {
            measure::column $table $name
        }
    }
    set level [expr {[measure::number $vdd VDD] / 2.0}]
    set edges [dict create]
    set result [dict create]
    foreach {label vector tap diode} $nodes {
        if {![dict exists $edges $tap]} {
            dict set edges $tap [measure::crossings $time [measure::column $table $tap] $level rise]
        }
        set values [measure::column $table $vector]
        set figures [figures $time $values [dict get $edges $tap] $run $options]
        if {$diode ne ""} {
            set drop [figures $time [difference $values [measure::column $table $diode]] \
                [dict get $edges $tap] $run $options]
            dict set figures offset [dict get $drop settled]
        }
        dict set result $label $figures
    }
    return $result
}

# The one falling crossing of VALUES through LEVEL, where the bypass opens.
proc lines::single_fall {time values level what} {
    set falls [measure::crossings $time $values $level fall]
    if {[llength $falls] != 1} {
        error "$what fell [llength $falls] times, expected once"
    }
    return [lindex $falls 0]
}
