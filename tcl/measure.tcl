# ==========================================================================
# measure.tcl: waveform measurements for the grosc benches
# ==========================================================================

namespace eval measure {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# --------------------------------------------------------------------------
# Argument checks
# --------------------------------------------------------------------------

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # NaN cannot enter expr at all, and Inf fails the comparison.
    if {[catch {expr {abs($value) < Inf}} ok]} {
        return 0
    }
    return $ok
}

proc measure::number {value what} {
    if {![finite $value]} {
        error "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::count_argument {value what minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$what must be an integer of at least $minimum, not \"$value\""
    }
    return [expr {int($value)}]
}

proc measure::numbers {values what} {
    set result {}
    foreach value $values {
        lappend result [number $value "an element of $what"]
    }
    return $result
}

# Checks a sampled signal against its time axis and returns both as doubles.
proc measure::series {time values what} {
    set time   [numbers $time time]
    set values [numbers $values $what]
    if {[llength $time] != [llength $values]} {
        error "$what has [llength $values] samples against [llength $time] time points"
    }
    if {[llength $time] < 2} {
        error "$what needs at least 2 samples, has [llength $time]"
    }
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            error "time is not strictly increasing at $t s"
        }
        set previous $t
    }
    return [list $time $values]
}

proc measure::bit_list {bits} {
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "a bit must be 0 or 1, not \"$bit\""
        }
    }
    return $bits
}

proc measure::cycle_list {cycles} {
    if {![llength $cycles]} {
        error "no DCO cycles given"
    }
    foreach cycle $cycles {
        if {[llength $cycle] != 3} {
            error "a DCO cycle must be {start end bit}, not \"$cycle\""
        }
        lassign $cycle start end bit
        set start [number $start "cycle start"]
        set end   [number $end "cycle end"]
        if {$end <= $start} {
            error "DCO cycle \"$cycle\" does not end after it starts"
        }
        bit_list [list $bit]
    }
    return $cycles
}

proc measure::window_check {length first count what} {
    set first [count_argument $first FIRST 0]
    set count [count_argument $count COUNT 1]
    if {$first + $count > $length} {
        error "$what needs [expr {$first + $count}] entries, has $length"
    }
    return [list $first $count]
}

# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

proc measure::parse_token {token where} {
    variable number_pattern
    if {![regexp $number_pattern $token] || [scan $token %f value] != 1 || ![finite $value]} {
        error "$where: \"$token\" is not a number"
    }
    return $value
}

proc measure::read_table {file} {
    if {![file isfile $file]} {
        error "waveform file \"$file\" is missing"
    }
    if {[catch {open $file r} channel]} {
        error "waveform file \"$file\" cannot be read: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # header
        if {![llength $names]} {
            set names $fields
            if {[lindex $names 0] ne "time"} {
                error "$file: first column is \"[lindex $names 0]\", must be time"
            }
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "$file: duplicate vector names in \"$names\""
            }
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            error "$file line $line_number: [llength $fields] fields for [llength $names] vectors"
        }
        set index 0
        foreach field $fields {
            lappend column($index) [parse_token $field "$file line $line_number"]
            incr index
        }
        incr rows
    }

    if {![llength $names]} {
        error "waveform file \"$file\" is empty"
    }
    if {$rows < 2} {
        error "$file: $rows data rows, need at least 2"
    }

    set time $column(0)
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            error "$file: time is not strictly increasing at $t s"
        }
        set previous $t
    }

    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector \"$name\" in the table (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# --------------------------------------------------------------------------
# Interpolation and crossings
# --------------------------------------------------------------------------

# Index of the last sample at or before t, for t inside the time range.
proc measure::index_before {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interpolate {time values t} {
    set i [index_before $time $t]
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc measure::inside {time t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t s lies outside the record [lindex $time 0] to [lindex $time end] s"
    }
}

# A sample at exactly the level counts as above it, so rising and falling crossings alternate.
proc measure::crossing_times {time values level edge} {
    set result {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    set above [expr {$v0 >= $level}]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set now_above [expr {$v1 >= $level}]
        if {$now_above != $above && ($now_above ? $edge eq "rise" : $edge eq "fall")} {
            lappend result [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set above $now_above
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::crossings {time values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not \"$edge\""
    }
    lassign [series $time $values VALUES] time values
    return [crossing_times $time $values [number $level LEVEL] $edge]
}

proc measure::value_at {time values t} {
    lassign [series $time $values VALUES] time values
    set t [number $t T]
    inside $time $t
    return [interpolate $time $values $t]
}

# --------------------------------------------------------------------------
# DCO cycles
# --------------------------------------------------------------------------

proc measure::dco_cycles {time clk bout level} {
    lassign [series $time $clk CLK] time clk
    lassign [series $time $bout BOUT] time bout
    set level [number $level LEVEL]

    set rises [crossing_times $time $clk $level rise]
    set falls [crossing_times $time $clk $level fall]
    if {[llength $rises] < 2} {
        error "CLK has [llength $rises] rising edges at $level V, need at least 2"
    }

    # The counter samples BOUT on the falling edge of CLK.
    set cycles {}
    set next_fall 0
    for {set k 0} {$k < [llength $rises] - 1} {incr k} {
        set start [lindex $rises $k]
        set end   [lindex $rises $k+1]
        while {$next_fall < [llength $falls] && [lindex $falls $next_fall] <= $start} {
            incr next_fall
        }
        set fall [lindex $falls $next_fall]
        if {$fall eq "" || $fall >= $end} {
            error "DCO cycle [expr {$k + 1}] from $start s has no falling CLK edge"
        }
        set sample [interpolate $time $bout $fall]
        lappend cycles [list $start $end [expr {$sample > $level ? 1 : 0}]]
    }
    return $cycles
}

proc measure::bits {cycles} {
    set result {}
    foreach cycle [cycle_list $cycles] {
        lappend result [lindex $cycle 2]
    }
    return $result
}

proc measure::periods {cycles} {
    set result {}
    foreach cycle [cycle_list $cycles] {
        lassign $cycle start end
        lappend result [expr {$end - $start}]
    }
    return $result
}

proc measure::classify_periods {cycles} {
    set result [dict create 0 {} 1 {}]
    foreach cycle [cycle_list $cycles] {
        lassign $cycle start end bit
        dict lappend result $bit [expr {$end - $start}]
    }
    return $result
}

proc measure::duty {bits first count} {
    bit_list $bits
    lassign [window_check [llength $bits] $first $count bits] first count
    set ones 0
    foreach bit [lrange $bits $first [expr {$first + $count - 1}]] {
        incr ones $bit
    }
    return [expr {double($ones) / $count}]
}

proc measure::mean_period {cycles first count} {
    set periods [periods $cycles]
    lassign [window_check [llength $periods] $first $count cycles] first count
    set sum 0.0
    foreach period [lrange $periods $first [expr {$first + $count - 1}]] {
        set sum [expr {$sum + $period}]
    }
    return [expr {$sum / $count}]
}

# A window that holds a single value ends the search from the back, so a record that
# unlocks late reads late even when its early windows passed.
proc measure::lock_cycle {bits window} {
    bit_list $bits
    set window [count_argument $window WINDOW 2]
    set length [llength $bits]
    if {$length < $window} {
        error "lock_cycle needs at least $window bits, has $length"
    }

    # ones(i) counts the ones among the first i bits
    set ones [list 0]
    foreach bit $bits {
        lappend ones [expr {[lindex $ones end] + $bit}]
    }

    set start [expr {$length - $window + 1}]
    while {$start >= 1} {
        set held [expr {[lindex $ones [expr {$start + $window - 1}]] - [lindex $ones [expr {$start - 1}]]}]
        if {$held == 0 || $held == $window} {
            break
        }
        incr start -1
    }
    return [expr {$start + 1}]
}

proc measure::conversion_ms {period} {
    set period [number $period PERIOD]
    if {$period <= 0} {
        error "PERIOD must be positive, not $period"
    }
    return [expr {1024 * $period * 1e3}]
}

# Mean period of the edges that fall inside T0 to T1, from the first and the
# last of them; fewer than MINIMUM periods inside is an error.
proc measure::window_period {edges t0 t1 minimum} {
    set edges [numbers $edges EDGES]
    set t0 [number $t0 T0]
    set t1 [number $t1 T1]
    set minimum [count_argument $minimum MINIMUM 1]
    if {$t1 <= $t0} {
        error "window ends at $t1 s, before its start at $t0 s"
    }
    set inside {}
    foreach edge $edges {
        if {$edge >= $t0 && $edge <= $t1} {
            lappend inside $edge
        }
    }
    set periods [expr {[llength $inside] - 1}]
    if {$periods < $minimum} {
        error "$periods periods between $t0 and $t1 s, $minimum needed"
    }
    return [expr {([lindex $inside end] - [lindex $inside 0]) / $periods}]
}

# --------------------------------------------------------------------------
# Phase detector timing
# --------------------------------------------------------------------------

# Counts the b_out changes more than LATE seconds from the nearest rising
# DCO edge. A flip-flop that is transparent for part of the cycle shows here
# and nowhere else. The nearest edge may follow the change, because with a
# slow clock edge the flip-flop switches, and b_out crosses mid-rail, before
# the clock itself crosses its level.
proc measure::late_changes {time clk bout clk_level bout_level late} {
    lassign [series $time $clk CLK] time clk
    lassign [series $time $bout BOUT] time bout
    set late [number $late LATE]
    if {$late <= 0} {
        error "LATE must be positive, not $late"
    }
    set rises [crossing_times $time $clk [number $clk_level CLK_LEVEL] rise]
    if {![llength $rises]} {
        error "CLK has no rising edge"
    }
    set bout_level [number $bout_level BOUT_LEVEL]
    set changes [lsort -real [concat \
        [crossing_times $time $bout $bout_level rise] \
        [crossing_times $time $bout $bout_level fall]]]

    set count 0
    set next 0
    foreach change $changes {
        while {$next < [llength $rises] && [lindex $rises $next] <= $change} {
            incr next
        }
        set distance Inf
        if {$next > 0} {
            set distance [expr {$change - [lindex $rises [expr {$next - 1}]]}]
        }
        if {$next < [llength $rises]} {
            set distance [expr {min($distance, [lindex $rises $next] - $change)}]
        }
        if {$distance > $late} {
            incr count
        }
    }
    return $count
}

# Largest distance of node 1 from its low rail at any b_out change from T0
# to T1, where the Cm bottom plates switch.
proc measure::rail_distance {time node bout bout_level t0 t1} {
    lassign [series $time $node NODE] time node
    lassign [series $time $bout BOUT] time bout
    set bout_level [number $bout_level BOUT_LEVEL]
    set t0 [number $t0 T0]
    set t1 [number $t1 T1]
    set changes {}
    foreach change [concat \
            [crossing_times $time $bout $bout_level rise] \
            [crossing_times $time $bout $bout_level fall]] {
        if {$change >= $t0 && $change <= $t1} {
            lappend changes $change
        }
    }
    if {![llength $changes]} {
        error "b_out never changes between $t0 and $t1 s"
    }
    set worst 0.0
    foreach change $changes {
        set worst [expr {max($worst, abs([interpolate $time $node $change]))}]
    }
    return $worst
}

# --------------------------------------------------------------------------
# Averages and power
# --------------------------------------------------------------------------

proc measure::window_times {time t0 t1} {
    set t0 [number $t0 T0]
    set t1 [number $t1 T1]
    if {$t0 >= $t1} {
        error "T0 ($t0 s) must come before T1 ($t1 s)"
    }
    inside $time $t0
    inside $time $t1
    return [list $t0 $t1]
}

proc measure::trapezoid_mean {time values t0 t1} {
    set i [expr {[index_before $time $t0] + 1}]
    set previous_t $t0
    set previous_v [interpolate $time $values $t0]
    set sum 0.0
    set samples [llength $time]
    while {$i < $samples && [lindex $time $i] < $t1} {
        set t [lindex $time $i]
        set v [lindex $values $i]
        set sum [expr {$sum + ($t - $previous_t) * ($v + $previous_v) / 2.0}]
        set previous_t $t
        set previous_v $v
        incr i
    }
    set v [interpolate $time $values $t1]
    set sum [expr {$sum + ($t1 - $previous_t) * ($v + $previous_v) / 2.0}]
    return [expr {$sum / ($t1 - $t0)}]
}

proc measure::average {time values t0 t1} {
    lassign [series $time $values VALUES] time values
    lassign [window_times $time $t0 $t1] t0 t1
    return [trapezoid_mean $time $values $t0 $t1]
}

# ngspice counts a source's current positive into its + terminal, so a supply that
# delivers power shows a negative current.
proc measure::supply_power {time volts amps t0 t1} {
    lassign [series $time $amps AMPS] time amps
    if {[llength $volts] == 1} {
        set volts [lrepeat [llength $time] [number $volts VOLTS]]
    }
    lassign [series $time $volts VOLTS] time volts
    lassign [window_times $time $t0 $t1] t0 t1

    set power {}
    foreach v $volts i $amps {
        lappend power [expr {-$v * $i}]
    }
    return [trapezoid_mean $time $power $t0 $t1]
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc measure::err_pct {duty csens} {
    set duty  [number $duty DUTY]
    set csens [number $csens CSENS]
    if {$duty < 0 || $duty > 1} {
        error "DUTY must lie in 0 to 1, not $duty"
    }

    # Reject a load given in pF, which would otherwise pass as a huge error.
    if {$csens <= 0 || $csens >= 1e-9} {
        error "CSENS must be a capacitance in farads, not $csens"
    }
    set ideal [expr {0.2 + 0.6 * ($csens - 5.0e-12) / 1.5e-12}]
    return [expr {($duty - $ideal) / 0.6 * 100.0}]
}

proc measure::largest {values} {
    set values [numbers $values LIST]
    if {![llength $values]} {
        error "largest of an empty list"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::largest_abs {values} {
    set values [numbers $values LIST]
    if {![llength $values]} {
        error "largest_abs of an empty list"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::print {name value} {
    if {![regexp {^\S+$} $name]} {
        error "figure name must be one word, not \"$name\""
    }
    if {![finite $value]} {
        error "figure $name is not a finite number: \"$value\""
    }
    puts "$name = [format %.6g $value]"
}
