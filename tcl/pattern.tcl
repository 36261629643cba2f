# ==========================================================================
# pattern.tcl: DCO period memory of earlier b_out values
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] review.tcl]

namespace eval pattern {
    variable fs_duty   0.006
    variable threshold 0.1
    variable late      100e-9
    variable keys      {corner vdd temp co cm sco settle static}
}

# --------------------------------------------------------------------------
# Patterns
# --------------------------------------------------------------------------

# A pattern is one period of b_out as a string of 0 and 1. It must hold
# both values and no shorter period, so that a record aligns to it once.
proc pattern::check_bits {bits} {
    if {![regexp {^[01]+$} $bits] || [string length $bits] < 2} {
        error "a pattern must be a string of 0 and 1, at least 2 long, not \"$bits\""
    }
    if {[string first 0 $bits] < 0 || [string first 1 $bits] < 0} {
        error "pattern $bits holds one b_out value only"
    }
    set length [string length $bits]
    for {set shift 1} {$shift < $length} {incr shift} {
        set rotated [string range $bits $shift end][string range $bits 0 $shift-1]
        if {$rotated eq $bits} {
            error "pattern $bits repeats within itself"
        }
    }
    return $bits
}

# Cycles since b_out last changed, for each place of the pattern: 1 for the
# first cycle of a new value.
proc pattern::since {bits} {
    set length [string length [check_bits $bits]]
    set result {}
    for {set place 0} {$place < $length} {incr place} {
        set count 1
        while {[string index $bits [expr {($place - $count + $length) % $length}]] eq [string index $bits $place]} {
            incr count
        }
        lappend result $count
    }
    return $result
}

# The place of the pattern that the first of BITS holds.
proc pattern::align {bits pattern} {
    measure::bit_list $bits
    set length [string length [check_bits $pattern]]
    if {[llength $bits] < 2 * $length} {
        error "[llength $bits] cycles cannot be aligned to pattern $pattern, need [expr {2 * $length}]"
    }
    for {set offset 0} {$offset < $length} {incr offset} {
        set k 0
        foreach bit $bits {
            if {$bit ne [string index $pattern [expr {($k + $offset) % $length}]]} {
                break
            }
            incr k
        }
        if {$k == [llength $bits]} {
            return $offset
        }
    }
    error "b_out does not follow pattern $pattern"
}

# --------------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------------

proc pattern::stats {values} {
    lassign [review::mean_sigma $values] mean sigma
    return [dict create mean $mean sigma $sigma n [llength $values]]
}

# Mean of the second half of VALUES less the mean of the first.
proc pattern::drift {values} {
    set values [measure::numbers $values VALUES]
    set half [expr {[llength $values] / 2}]
    if {$half < 1} {
        error "a drift needs at least 2 values"
    }
    set first [lrange $values 0 $half-1]
    set second [lrange $values end-[expr {$half - 1}] end]
    return [expr {([tcl::mathop::+ {*}$second] - [tcl::mathop::+ {*}$first]) / double($half)}]
}

# --------------------------------------------------------------------------
# Static periods from the step run
# --------------------------------------------------------------------------

# CYCLES of a run whose b_out is held high and then low, from T0 on (RUN
# and the settling time). The last COUNT cycles before the step give the
# static high period, and the last COUNT cycles that start SETTLE or more
# after the step give the static low period. The cycles in between are the
# step response.
proc pattern::reference {cycles t0 settle count} {
    set t0 [measure::number $t0 T0]
    set settle [measure::number $settle SETTLE]
    set count [measure::count_argument $count COUNT 2]
    set kept {}
    foreach cycle [measure::cycle_list $cycles] {
        if {[lindex $cycle 0] >= $t0} {
            lappend kept $cycle
        }
    }
    set bits [measure::bits $kept]
    set step [lsearch -exact $bits 0]
    if {$step < 0} {
        error "b_out never falls in the step run"
    }
    if {[lsearch -exact [lrange $bits $step end] 1] >= 0} {
        error "b_out rises again after the step"
    }
    if {$step < $count} {
        error "$step high cycles before the step, need $count"
    }
    set high [lrange $kept $step-$count $step-1]

    set low_from [expr {[lindex $kept $step 0] + $settle}]
    set low {}
    set response {}
    foreach cycle [lrange $kept $step end] {
        if {[lindex $cycle 0] >= $low_from} {
            lappend low $cycle
        } else {
            lappend response $cycle
        }
    }
    if {[llength $low] < $count} {
        error "[llength $low] low cycles from [format %.6g $settle] s after the step, need $count"
    }
    set low [lrange $low end-[expr {$count - 1}] end]

    set high_periods [measure::periods $high]
    set low_periods [measure::periods $low]
    set result [dict create high [stats $high_periods] low [stats $low_periods] \
        high_drift [drift $high_periods] low_drift [drift $low_periods] \
        step [lindex $kept $step 0] response [measure::periods $response]]
    if {[dict get $result high mean] <= [dict get $result low mean]} {
        error "the static b_out-high period does not exceed the b_out-low period"
    }
    return $result
}

proc pattern::cm_step {reference} {
    return [expr {[dict get $reference high mean] - [dict get $reference low mean]}]
}

# A DCO period error in seconds as %FS of duty: it moves the duty by the
# error over the Cm step, and 1 %FS is a duty of 0.006.
proc pattern::fs_pct {reference seconds} {
    variable fs_duty
    return [expr {[measure::number $seconds SECONDS] / [cm_step $reference] / $fs_duty}]
}

# --------------------------------------------------------------------------
# Deviations from the static periods
# --------------------------------------------------------------------------

# The deviation at each place of BITS of a memory linear in earlier b_out
# values, its kernel taken from RESPONSE, the step response in seconds:
# kernel j is response j less response j + 1, and place p gets the sum of
# kernel j times b(p - j) - b(p). The response past its end counts as 0.
proc pattern::predict {response bits} {
    set response [measure::numbers $response RESPONSE]
    set length [string length [check_bits $bits]]
    set kernel {}
    foreach this $response next [lrange [concat $response 0.0] 1 end] {
        lappend kernel [expr {$this - $next}]
    }
    set result {}
    for {set place 0} {$place < $length} {incr place} {
        set bit [string index $bits $place]
        set sum 0.0
        set j 1
        foreach weight $kernel {
            set earlier [string index $bits [expr {(($place - $j) % $length + $length) % $length}]]
            set sum [expr {$sum + $weight * ($earlier - $bit)}]
            incr j
        }
        lappend result $sum
    }
    return $result
}

# One row for each place of the pattern, over whole repetitions of it from
# the first cycle of CYCLES: bit, since, period, n, deviation (seconds),
# pct, floor and predicted (%FS). The floor is the standard error of the
# deviation, and predicted is the deviation that the step response gives.
proc pattern::pattern_rows {reference cycles bits} {
    set since [since $bits]
    set length [string length $bits]
    set cycles [measure::cycle_list $cycles]
    set whole [expr {[llength $cycles] / $length * $length}]
    set cycles [lrange $cycles 0 $whole-1]
    set offset [align [measure::bits $cycles] $bits]
    set k 0
    foreach period [measure::periods $cycles] {
        lappend periods([expr {($k + $offset) % $length}]) $period
        incr k
    }

    set low [dict get $reference low mean]
    set response [lmap period [dict get $reference response] {expr {$period - $low}}]
    set predicted [predict $response $bits]
    set rows {}
    for {set place 0} {$place < $length} {incr place} {
        set bit [string index $bits $place]
        set stats [stats $periods($place)]
        set static [dict get $reference [expr {$bit ? "high" : "low"}]]
        set deviation [expr {[dict get $stats mean] - [dict get $static mean]}]
        set error [expr {sqrt([dict get $stats sigma] ** 2 / [dict get $stats n] \
            + [dict get $static sigma] ** 2 / [dict get $static n])}]
        lappend rows [dict create place $place bit $bit since [lindex $since $place] \
            period [dict get $stats mean] n [dict get $stats n] deviation $deviation \
            pct [fs_pct $reference $deviation] floor [fs_pct $reference $error] \
            predicted [fs_pct $reference [lindex $predicted $place]]]
    }
    return $rows
}

# Largest |pct - predicted| of pattern rows.
proc pattern::model_miss {rows} {
    return [measure::largest [lmap row $rows {expr {abs([dict get $row pct] - [dict get $row predicted])}}]]
}

# The step response as rows of single cycles after b_out falls; the floor
# is the error of one cycle against the static low mean.
proc pattern::step_rows {reference} {
    set static [dict get $reference low]
    set error [expr {[dict get $static sigma] * sqrt(1.0 + 1.0 / [dict get $static n])}]
    set rows {}
    set since 1
    foreach period [dict get $reference response] {
        set deviation [expr {$period - [dict get $static mean]}]
        lappend rows [dict create place [expr {$since - 1}] bit 0 since $since period $period n 1 \
            deviation $deviation pct [fs_pct $reference $deviation] floor [fs_pct $reference $error]]
        incr since
    }
    if {![llength $rows]} {
        error "no cycle between the step and the static low window"
    }
    return $rows
}

# The row of largest |pct|, the first of equals.
proc pattern::worst {rows} {
    if {![llength $rows]} {
        error "no rows to pick the worst from"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([measure::number [dict get $row pct] pct]) > abs([dict get $worst pct])} {
            set worst $row
        }
    }
    return $worst
}

proc pattern::mean_pct {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [dict get $row pct]}]
    }
    return [expr {$sum / [llength $rows]}]
}

proc pattern::largest_floor {rows} {
    return [measure::largest [lmap row $rows {dict get $row floor}]]
}

# How many cycles back the memory reaches: the largest number of cycles
# since a b_out change at which a deviation still passes THRESHOLD (%FS).
proc pattern::reach {rows threshold} {
    set threshold [measure::number $threshold THRESHOLD]
    set reach 0
    foreach row $rows {
        if {abs([dict get $row pct]) > $threshold && [dict get $row since] > $reach} {
            set reach [dict get $row since]
        }
    }
    return $reach
}

# Ratio a cycle of a geometric decay fitted to VALUES from the first on,
# as long as they keep the first one's sign and stay above FLOOR. Returns
# {ratio used}.
proc pattern::decay {values floor} {
    set values [measure::numbers $values VALUES]
    set floor [measure::number $floor FLOOR]
    set used {}
    set logs {}
    foreach value $values {
        if {abs($value) <= $floor || $value * [lindex $values 0] <= 0} {
            break
        }
        lappend logs [expr {log(abs($value))}]
        lappend used [llength $used]
    }
    if {[llength $used] < 3} {
        error "[llength $used] values above the floor, a decay needs 3"
    }
    return [list [expr {exp([review::fit_slope $used $logs])}] [llength $used]]
}

# --------------------------------------------------------------------------
# Waveforms and runs
# --------------------------------------------------------------------------

# RUN and the DCO cycles after it from a waveform file of time, v(dtap),
# v(bout) and v(run). b_out must change only just after a rising tap edge.
proc pattern::run_cycles {file vdd} {
    variable late
    set vdd [measure::number $vdd VDD]
    set table [measure::read_table $file]
    set time [measure::column $table time]
    set clock [measure::column $table v(dtap)]
    set bout [measure::column $table v(bout)]
    set level [expr {$vdd / 2}]
    set rises [measure::crossings $time [measure::column $table v(run)] $level rise]
    if {[llength $rises] != 1} {
        error "$file: RUN rose [llength $rises] times"
    }
    set run [lindex $rises 0]
    set late_changes [measure::late_changes $time $clock $bout $level $level $late]
    if {$late_changes} {
        error "$file: b_out changed $late_changes times away from a rising DCO edge"
    }
    set cycles {}
    foreach cycle [measure::dco_cycles $time $clock $bout $level] {
        if {[lindex $cycle 0] >= $run} {
            lappend cycles $cycle
        }
    }
    return [list $run $cycles]
}

# A list of runs: one "key value" line for each of the keys, then one line
# "run NAME PATTERN CARDS FILE CPU" a run, PATTERN step for the step run.
# A relative FILE lies beside the list.
proc pattern::read_manifest {path} {
    variable keys
    if {![file isfile $path]} {
        error "run list \"$path\" is missing"
    }
    set text [read [set channel [open $path r]]][close $channel]
    set manifest [dict create runs {}]
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path line $number is not a list: $line"
        }
        set key [lindex $line 0]
        if {$key eq "run"} {
            if {$count != 6} {
                error "$path line $number: a run needs NAME PATTERN CARDS FILE CPU"
            }
            lassign $line - name bits cards file cpu
            if {$name in $names} {
                error "$path line $number: run $name given twice"
            }
            lappend names $name
            if {$bits ne "step"} {
                check_bits $bits
            }
            if {$cards ni {kit standin}} {
                error "$path line $number: cards must be kit or standin, not \"$cards\""
            }
            set file [file join [file dirname [file normalize $path]] $file]
            dict lappend manifest runs [dict create name $name pattern $bits cards $cards file $file \
                cpu [measure::number $cpu CPU]]
            continue
        }
        if {$key ni $keys} {
            error "$path line $number: unknown key \"$key\""
        }
        if {$count != 2} {
            error "$path line $number: $key needs one value"
        }
        if {[dict exists $manifest $key]} {
            error "$path line $number: $key given twice"
        }
        dict set manifest $key [lindex $line 1]
    }
    foreach key $keys {
        if {![dict exists $manifest $key]} {
            error "$path: no $key given"
        }
    }
    foreach key {vdd temp sco settle} {
        measure::number [dict get $manifest $key] $key
    }
    measure::count_argument [dict get $manifest static] static 2
    set steps [lsearch -all -exact [lmap run [dict get $manifest runs] {dict get $run pattern}] step]
    if {[llength $steps] != 1} {
        error "$path: [llength $steps] step runs, need exactly 1"
    }
    if {[llength [dict get $manifest runs]] < 2} {
        error "$path: no pattern run"
    }
    return $manifest
}

# Every figure of a run list. Returns a dict: reference, step (rows),
# patterns (a dict of run name to rows), and the runs in the list's order.
proc pattern::measure {path} {
    set manifest [read_manifest $path]
    set vdd [dict get $manifest vdd]
    set settle [dict get $manifest settle]
    foreach run [dict get $manifest runs] {
        if {[dict get $run pattern] eq "step"} {
            lassign [run_cycles [dict get $run file] $vdd] start cycles
            set reference [reference $cycles [expr {$start + $settle}] $settle [dict get $manifest static]]
        }
    }
    set patterns [dict create]
    foreach run [dict get $manifest runs] {
        if {[dict get $run pattern] eq "step"} {
            continue
        }
        lassign [run_cycles [dict get $run file] $vdd] start cycles
        set kept {}
        foreach cycle $cycles {
            if {[lindex $cycle 0] >= $start + $settle} {
                lappend kept $cycle
            }
        }
        dict set patterns [dict get $run name] [pattern_rows $reference $kept [dict get $run pattern]]
    }
    return [dict create manifest $manifest reference $reference step [step_rows $reference] patterns $patterns]
}

# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

proc pattern::report {path {channel stdout}} {
    variable threshold
    set result [measure $path]
    set manifest [dict get $result manifest]
    set reference [dict get $result reference]
    set labels {kit "kit's cards" standin "stand-in cards"}
    set cards [lsort -unique [lmap run [dict get $manifest runs] {dict get $run cards}]]
    set settle_us [expr {[dict get $manifest settle] * 1e6}]

    puts $channel [format "Pattern memory of the DCO, schematic, grosc_core rings, bias and banks, %s (%.2f V, %s C)," \
        [dict get $manifest corner] [dict get $manifest vdd] [dict get $manifest temp]]
    puts $channel [format "Co %s, Cm %s, SCO %.2f pF, b_out from bench logic clocked by the DCO tap through 10 kOhm," \
        [dict get $manifest co] [dict get $manifest cm] [expr {[dict get $manifest sco] * 1e12}]]
    puts $channel "gear, reltol 1e-4, trtol 1, [join [lmap set $cards {dict get $labels $set}] { and }]."
    puts $channel ""

    puts $channel [format "Static periods of the step run, its last %d cycles before the step and at its end, from %.0f us after it:" \
        [dict get $manifest static] $settle_us]
    foreach level {high low} {
        puts $channel [format "  b_out %-4s %10.4f us, sigma %6.2f ns, drift %+6.2f ns" $level \
            [expr {[dict get $reference $level mean] * 1e6}] [expr {[dict get $reference $level sigma] * 1e9}] \
            [expr {[dict get $reference ${level}_drift] * 1e9}]]
    }
    puts $channel [format "  Cm step    %10.4f us, so 1 %%FS of duty is %.2f ns of DCO period" \
        [expr {[cm_step $reference] * 1e6}] [expr {[fs_pct $reference 1e-9] ** -1}]]
    puts $channel ""

    set step [dict get $result step]
    puts $channel "Step response, cycles after b_out falls against the static low period:"
    puts $channel [format "  %-6s %10s %10s %10s" cycle "period us" "dev ns" "dev %FS"]
    foreach row $step {
        puts $channel [format "  %-6d %10.4f %+10.2f %+10.3f" [dict get $row since] [expr {[dict get $row period] * 1e6}] \
            [expr {[dict get $row deviation] * 1e9}] [dict get $row pct]]
    }
    set step_floor [largest_floor $step]
    if {[catch {decay [lmap row $step {dict get $row pct}] [expr {3 * $step_floor}]} fit]} {
        puts $channel "  no decay fitted: $fit"
    } else {
        lassign $fit ratio used
        puts $channel [format "  geometric fit over the first %d cycles: ratio %.3f a cycle" $used $ratio]
    }
    puts $channel ""

    dict for {name rows} [dict get $result patterns] {
        puts $channel "Pattern $name, places in pattern order:"
        puts $channel [format "  %-5s %3s %5s %10s %4s %10s %10s %10s %12s" place bit since "period us" n "dev ns" \
            "dev %FS" "floor %FS" "linear %FS"]
        foreach row $rows {
            puts $channel [format "  %-5d %3s %5d %10.4f %4d %+10.2f %+10.3f %10.3f %+12.3f" [dict get $row place] \
                [dict get $row bit] [dict get $row since] [expr {[dict get $row period] * 1e6}] [dict get $row n] \
                [expr {[dict get $row deviation] * 1e9}] [dict get $row pct] [dict get $row floor] \
                [dict get $row predicted]]
        }
        puts $channel ""
    }

    puts $channel [format "Deviation from the static period of the same b_out, %%FS of duty. Reach is the most cycles since a change" ]
    puts $channel [format "with more than %.1f %%FS, and the linear miss the largest difference from the step response's linear kernel:" $threshold]
    puts $channel [format "%-12s %-16s %8s %7s %12s %4s %6s %10s %10s %6s %12s" \
        run cards cycles "CPU s" "largest" bit since "mean" floor reach "linear miss"]
    set worst {}
    set floors {}
    foreach run [dict get $manifest runs] {
        set name [dict get $run name]
        if {[dict get $run pattern] eq "step"} {
            set rows $step
            set mean "-"
            set miss "-"
            set cycles [llength $step]
        } else {
            set rows [dict get $result patterns $name]
            set mean [format %+.3f [mean_pct $rows]]
            set miss [format %.3f [model_miss $rows]]
            set cycles [tcl::mathop::+ {*}[lmap row $rows {dict get $row n}]]
        }
        set row [worst $rows]
        set floor [largest_floor $rows]
        lappend worst [dict merge $row [dict create run $name]]
        if {[dict get $run pattern] ne "step"} {
            lappend floors $floor
        }
        puts $channel [format "%-12s %-16s %8d %7.0f %+12.3f %4s %6d %10s %10.3f %6d %12s" $name \
            [dict get $labels [dict get $run cards]] $cycles [dict get $run cpu] [dict get $row pct] \
            [dict get $row bit] [dict get $row since] $mean $floor [reach $rows $threshold] $miss]
    }
    set largest [worst $worst]
    puts $channel ""
    puts $channel [format "pattern memory, largest: %+.3f %%FS (%s, b_out %s, cycle %d after a change), against %.1f %%FS" \
        [dict get $largest pct] [dict get $largest run] [dict get $largest bit] [dict get $largest since] $threshold]
    puts $channel [format "noise floor of the pattern runs, largest: %.3f %%FS; of one step-response cycle: %.3f %%FS" \
        [measure::largest $floors] $step_floor]
    return $result
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

# tclsh tcl/pattern.tcl RUN_LIST... measures runs of the pattern bench again.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh tcl/pattern.tcl RUN_LIST..."
        exit 2
    }
    set failed 0
    foreach path $argv {
        if {[catch {pattern::report $path} message]} {
            puts stderr "pattern: $path: $message"
            set failed 1
        }
        puts ""
    }
    exit $failed
}
