# ==========================================================================
# pattern.tcl: DCO period against set b_out patterns
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ring_decks.tcl]
source [file join $decks::root tcl pattern.tcl]

set names  [expr {[llength $argv] ? $argv : {tt}}]
set folder [file join $decks::root build pattern]
decks::take_snapshot [file join $folder netlist]

# At tt the DCO's period comes within 5 ns of its final value about 0.5 ms
# after RUN, as its lines recover through 1 MOhm, so every window opens
# 0.6 ms after RUN, or after the step of the step run. Each periodic
# pattern runs whole repetitions: its bits and their count.
set settle 0.6e-3
set static 40
set load   {co 256 cm 64 sco 5.75e-12}
set periodic {
    sixteen     11111111111111110000000000000000 8
    alternating 10                               64
    one_in_four 1000                             32
}

# Period allowed for each DCO cycle in the stop times, about a tenth above
# the b_out-high period at Co 256 and Cm 64 (22.1 us at tt here, and the
# DCO ring bench's figures at the other corners); a run that comes out
# short fails the measure.
array set allowed {tt 24e-6 ss 22e-6 ff 36e-6 ss_high 27e-6 ff_low 27e-6}

# --------------------------------------------------------------------------
# Pattern logic
# --------------------------------------------------------------------------

# The DCO's tap clocks a ring of XSPICE flip-flops that holds one period of
# the pattern, and a bridge drives bout_src, which reaches BOUT through the
# deck's 10 kOhm. b_out changes some ns after the tap rises, as the
# flip-flop moves it in the macro. Bench logic only, never part of the IP.
proc logic_models {} {
    return [list \
        ".model pattern_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2})" \
        ".model pattern_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)" \
        ".model pattern_zero d_dff(ic=0)" \
        ".model pattern_one d_dff(ic=1)" \
        "aclock \[dtap\] \[pattern_clock\] pattern_adc" \
        "adrive \[pattern_out\] \[bout_src\] pattern_dac" \
        "xwdtap dtap 0 cparasitic C=10f"]
}

# After the k-th rising tap edge b_out takes bit k of BITS (counted from 0,
# modulo the length), so flip-flop j starts with bit L - 1 - j.
proc ring_logic {bits} {
    set length [string length $bits]
    set lines [logic_models]
    set outputs {}
    for {set j 0} {$j < $length - 1} {incr j} {
        lappend outputs pattern_q$j
    }
    lappend outputs pattern_out
    for {set j 0} {$j < $length} {incr j} {
        set bit [string index $bits [expr {$length - 1 - $j}]]
        set model [expr {$bit ? "pattern_one" : "pattern_zero"}]
        lappend lines "apattern$j [lindex $outputs [expr {($j + $length - 1) % $length}]] pattern_clock NULL NULL [lindex $outputs $j] NULL $model"
    }
    return $lines
}

# High from the start and low from the first tap edge after STEP.
proc step_logic {step} {
    set lines [logic_models]
    lappend lines [format "vstep step_src 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" $step [expr {$step + 10e-9}]] \
        "astep_in \[step_src\] \[pattern_step\] pattern_adc" \
        "astep pattern_step pattern_clock NULL NULL pattern_out NULL pattern_one"
    return $lines
}

# decks::core with b_out held low, its source replaced by LOGIC. The core
# is grosc_core_split with the reset pins of the two rings swapped, so that
# the bias's RUN releases the DCO and the deck's DRUN, held low, keeps the
# SCO in reset. A free-running SCO kicks the shared diode at its beat with
# the DCO, about 24 DCO cycles, and moves the DCO's period by some 10 ns,
# far more than the figures sought here.
proc pattern_deck {title options logic} {
    set lines [decks::core $title [dict merge $options {bout low dco stop}]]
    set found {}
    set at 0
    foreach line $lines {
        switch -glob -- $line {
            "vbout bout_src 0 0" {
                lappend found vbout
                set lines [lreplace $lines $at $at {*}$logic]
                incr at [expr {[llength $logic] - 1}]
            }
            "xsco VDDS VSS SENSE STAP STAPB NBS PBS RUN RUNB ring" {
                lappend found xsco
                lset lines $at "xsco VDDS VSS SENSE STAP STAPB NBS PBS DRUN DRUNB ring"
            }
            "xdco VDDD VSS DTOP DTAP DTAPB NBD PBD DRUN DRUNB ring" {
                lappend found xdco
                lset lines $at "xdco VDDD VSS DTOP DTAP DTAPB NBD PBD RUN RUNB ring"
            }
        }
        incr at
    }
    if {[lsort $found] ne {vbout xdco xsco}} {
        error "the core deck does not have one b_out source and one SCO and DCO instance each: $found"
    }
    return $lines
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

# Every run goes on the kit's cards first, and again on the stand-in cards
# if it stops there.
set jobs {}
set results {}
foreach name $names {
    set corner_jobs {}
    set corner [decks::corner $name]
    if {![info exists allowed($name)]} {
        error "no period allowed for corner $name"
    }
    set period $allowed($name)
    set start [expr {[dict get $corner run_by] + $settle}]
    set common [dict merge $load [dict create corner $corner cards kit vectors {v(dtap) v(bout) v(run)}]]

    set step [expr {$start + ($static + 2) * $period}]
    set stop [expr {$step + $settle + ($static + 2) * $period}]
    set file [file join $folder $name kit step.txt]
    lappend corner_jobs [dict create name ${name}_step run step pattern step folder [file join $folder $name kit] \
        cards kit file $file corner $corner \
        deck [pattern_deck "grosc DCO, b_out high then low, $name" \
            [dict merge $common [dict create stop $stop file $file]] [step_logic $step]]]

    foreach {run bits repeats} $periodic {
        set stop [expr {$start + ([string length $bits] * $repeats + 2) * $period}]
        set file [file join $folder $name kit $run.txt]
        lappend corner_jobs [dict create name ${name}_$run run $run pattern $bits folder [file join $folder $name kit] \
            cards kit file $file corner $corner \
            deck [pattern_deck "grosc DCO, b_out pattern $bits, $name" \
                [dict merge $common [dict create stop $stop file $file]] [ring_logic $bits]]]
    }
    lappend results {*}[decks::run_kit_first $corner_jobs [file join $folder $name standin]]
    lappend jobs {*}$corner_jobs
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

# One list of runs for each corner, beside its waveforms, which
# tcl/pattern.tcl reads again on its own.
set failures 0
foreach name $names {
    set corner [decks::corner $name]
    set manifest [file join $folder $name runs.txt]
    set channel [open $manifest w]
    puts $channel "corner $name"
    puts $channel "vdd [dict get $corner vdd]"
    puts $channel "temp [dict get $corner temp]"
    dict for {key value} $load {
        puts $channel "$key $value"
    }
    puts $channel "settle $settle"
    puts $channel "static $static"
    foreach job $jobs result $results {
        if {[dict get $job corner name] ne $name} {
            continue
        }
        puts $channel [list run [dict get $job run] [dict get $job pattern] [dict get $result cards] \
            [dict get $result file] [format %.0f [dict get $result cpu]]]
    }
    close $channel
    puts ""
    if {[catch {pattern::report $manifest} message]} {
        puts "pattern measure failed at $name: $message"
        incr failures
    }
}
exit [expr {$failures ? 1 : 0}]
