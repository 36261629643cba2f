# ==========================================================================
# review.tcl: measurements of the ring, coupling and bias benches
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval review {}

# --------------------------------------------------------------------------
# Edges and periods
# --------------------------------------------------------------------------

proc review::edge_list {edges what minimum} {
    set edges [measure::numbers $edges $what]
    if {[llength $edges] < $minimum} {
        error "$what holds [llength $edges] edges, needs at least $minimum"
    }
    set previous [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        if {$edge <= $previous} {
            error "$what is not in time order at $edge s"
        }
        set previous $edge
    }
    return $edges
}

# The edges from the first at or after T0, COUNT + 1 of them for COUNT periods.
proc review::edge_window {edges t0 count} {
    set edges [edge_list $edges EDGES 2]
    set t0 [measure::number $t0 T0]
    set count [measure::count_argument $count COUNT 1]
    set first 0
    while {$first < [llength $edges] && [lindex $edges $first] < $t0} {
        incr first
    }
    set last [expr {$first + $count}]
    if {$last >= [llength $edges]} {
        error "[expr {[llength $edges] - $first}] edges after $t0 s, need [expr {$count + 1}]"
    }
    return [lrange $edges $first $last]
}

proc review::periods {edges} {
    set edges [edge_list $edges EDGES 2]
    set result {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend result [expr {$end - $start}]
    }
    return $result
}

proc review::mean_period {edges} {
    set edges [edge_list $edges EDGES 2]
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# Largest minus smallest.
proc review::spread {values} {
    set values [measure::numbers $values VALUES]
    if {![llength $values]} {
        error "spread of an empty list"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Mean and sample standard deviation.
proc review::mean_sigma {values} {
    set values [measure::numbers $values VALUES]
    set count [llength $values]
    if {$count < 2} {
        error "mean and sigma need at least 2 values, have $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# --------------------------------------------------------------------------
# Rail distance of the loaded node
# --------------------------------------------------------------------------

# Each low rest runs from a falling crossing of LEVEL to the next rising one;
# its lowest sample is where the rising edge starts. Returns {time value}
# pairs, one for each complete rest from T0 on.
proc review::edge_starts {time values level t0} {
    lassign [measure::series $time $values VALUES] time values
    set level [measure::number $level LEVEL]
    set t0 [measure::number $t0 T0]
    set falls [measure::crossings $time $values $level fall]
    set rises [measure::crossings $time $values $level rise]

    set result {}
    set index 0
    set next 0
    set samples [llength $time]
    foreach fall $falls {
        if {$fall < $t0} {
            continue
        }
        while {$next < [llength $rises] && [lindex $rises $next] <= $fall} {
            incr next
        }
        if {$next >= [llength $rises]} {
            break
        }
        set rise [lindex $rises $next]
        while {$index < $samples && [lindex $time $index] <= $fall} {
            incr index
        }
        set low Inf
        set at {}
        while {$index < $samples && [lindex $time $index] < $rise} {
            if {[lindex $values $index] < $low} {
                set low [lindex $values $index]
                set at [lindex $time $index]
            }
            incr index
        }
        if {$at ne ""} {
            lappend result [list $at $low]
        }
    }
    if {![llength $result]} {
        error "no complete low rest after $t0 s"
    }
    return $result
}

# Distance of each edge start from the low rail RAIL, in volts.
proc review::rail_distances {starts rail} {
    set rail [measure::number $rail RAIL]
    set result {}
    foreach start $starts {
        if {[llength $start] != 2} {
            error "an edge start must be {time value}, not \"$start\""
        }
        lappend result [expr {[measure::number [lindex $start 1] "edge start value"] - $rail}]
    }
    if {![llength $result]} {
        error "no edge start given"
    }
    return $result
}

# --------------------------------------------------------------------------
# Beat of two rings
# --------------------------------------------------------------------------

proc review::fit_slope {xs ys} {
    set xs [measure::numbers $xs X]
    set ys [measure::numbers $ys Y]
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    set n [llength $xs]
    if {$n < 3} {
        error "a slope needs at least 3 points, has $n"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "all x values are equal"
    }
    return [expr {$sxy / $sxx}]
}

# Phase of ring B behind ring A at each of COUNT + 1 edges, pairing the k-th
# edge of each from T0 on. Pairs must stay within a quarter of A's period,
# so that no edge is skipped.
proc review::phases {edges_a edges_b t0 count} {
    set a [edge_window $edges_a $t0 $count]
    set b [edge_window $edges_b [expr {[lindex $a 0] - [mean_period $a] / 2}] $count]
    set limit [expr {[mean_period $a] / 4}]
    set result {}
    foreach ta $a tb $b {
        set phase [expr {$tb - $ta}]
        if {abs($phase) > $limit} {
            error "ring B's edge at $tb s lies more than a quarter period from ring A's at $ta s"
        }
        lappend result $phase
    }
    return $result
}

# Phase drift of ring B against ring A, seconds per cycle of A; positive
# when B is slower.
proc review::beat {edges_a edges_b t0 count} {
    set phases [phases $edges_a $edges_b $t0 $count]
    set cycles {}
    for {set k 0} {$k < [llength $phases]} {incr k} {
        lappend cycles $k
    }
    return [fit_slope $cycles $phases]
}

# --------------------------------------------------------------------------
# Duty from the periods
# --------------------------------------------------------------------------

proc review::duty {sco low high} {
    set sco  [measure::number $sco SCO]
    set low  [measure::number $low LOW]
    set high [measure::number $high HIGH]
    if {$low <= 0 || $high <= $low} {
        error "the DCO's b_out-high period ($high s) must exceed its b_out-low period ($low s)"
    }
    return [expr {($sco - $low) / ($high - $low)}]
}

# Full scale is a duty span of 0.6.
proc review::fs_pct {duty reference} {
    return [expr {100.0 * ([measure::number $duty DUTY] - [measure::number $reference REFERENCE]) / 0.6}]
}

# --------------------------------------------------------------------------
# Averages over whole cycles
# --------------------------------------------------------------------------

# Mean of VALUES from the first edge at or after T0 over COUNT whole cycles.
proc review::cycle_average {time values edges t0 count} {
    set window [edge_window $edges $t0 $count]
    return [measure::average $time $values [lindex $window 0] [lindex $window end]]
}

# --------------------------------------------------------------------------
# ngspice logs
# --------------------------------------------------------------------------

# The stop of a transient as {time element}, or an empty list if none.
# ngspice blames a node, an instance or nothing, and a stop at the initial
# time point gives no time.
proc review::stop_point {text} {
    if {![regexp -nocase -line {Timestep too small[^\n]*} $text line]} {
        return {}
    }
    if {[regexp {initial timepoint} $line]} {
        set time 0.0
    } elseif {![regexp {time\s*=\s*([^,\s]+),} $line -> time] || ![measure::finite $time]} {
        error "unparsed stop line \"$line\""
    }
    if {[regexp {trouble with node "([^"]+)"} $line -> name]} {
        set element "node $name"
    } elseif {[regexp {trouble with (\S+)-instance (\S+)} $line -> kind name]} {
        set element "$kind instance $name"
    } elseif {[regexp {cause unrecorded} $line]} {
        set element "no element named"
    } else {
        error "unparsed stop line \"$line\""
    }
    return [list [expr {double($time)}] $element]
}
