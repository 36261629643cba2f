# ==========================================================================
# macro.tcl: whole-macro ngspice runs for the command benches
# ==========================================================================

namespace eval macro {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vectors {v(clk) v(bout) v(xdut.stap) v(vdda) v(vddl) i(vdda) i(vddl)}
    variable cpu 0.0
}
source [file join $macro::root tcl measure.tcl]
source [file join $macro::root tcl trim.tcl]

# --------------------------------------------------------------------------
# Running a deck
# --------------------------------------------------------------------------

# Writes DECK (a list of lines) to FOLDER/NAME.sp, runs ngspice there and
# adds its CPU seconds to macro::cpu. Any error line in the log fails.
proc macro::run {folder name deck} {
    set path [file join $folder "$name.sp"]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle

    set log [file join $folder "$name.log"]
    set times [file join $folder "$name.cpu"]
    set script {cd "$(dirname "$0")"; TIMEFORMAT='%U %S'; { time ngspice -b "$0" > "$1" 2>&1 ; } 2> "$2"}
    set failed [catch {exec bash -c $script $path $log $times} message]
    set text [read [set handle [open $log]]][close $handle]
    foreach pattern {{Timestep too small.*} {simulation\(s\) aborted} {^Error.*} {no such vector.*}} {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice failed on $name: $line (see $log)"
        }
    }
    if {$failed} {
        error "ngspice failed on $name: $message (see $log)"
    }
    variable cpu
    set cpu [expr {$cpu + [tcl::mathop::+ {*}[read [set handle [open $times]]]]}][close $handle]
}

# The kit's model sections of a hand-run deck at CORNER (tt, ss or ff),
# for decks run outside the sign-off, which supplies its own header.
proc macro::kit_models {corner} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    array set caps {tt typ ss wcs ff bcs}
    return [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$corner" \
        ".lib [file join $models cornerRES.lib] res_$caps($corner)" \
        ".lib [file join $models cornerCAP.lib] cap_$caps($corner)" \
        ".lib [file join $models cornerDIO.lib] dio_$corner" \
        ".option reltol=1e-4 method=gear"]
}

# --------------------------------------------------------------------------
# One ngspice session
# --------------------------------------------------------------------------

# Runs one session of the whole macro. Every run in RUNS is a dict with
# csens, co, cm and stop (seconds); all runs share one netlist, so that a
# mismatch seed draws one die. OVERRIDES are deck lines placed after the
# sign-off header, e.g. the characterisation's own supply and temperature.
proc macro::session {name runs {overrides {}}} {
    variable root
    variable vectors
    global env

    set folder $env(SIGNOFF_DIR)
    set first [lindex $runs 0]
    set deck [list "* grosc $name" \
        ".include \"$env(SIGNOFF_HEADER)\"" {*}$overrides \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root benches fixture.spice]\"" \
        ".param rh = 50" ".param csens = [dict get $first csens]" \
        ".param co = [dict get $first co]" \
        ".param cm = [dict get $first cm]" \
        ".param t_enable = 10e-6" \
        ".control" "save time $vectors" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"]
    set files {}
    set index 0
    foreach run $runs {
        if {$index > 0} {
            foreach key {csens co cm} {
                lappend deck "alterparam $key = [dict get $run $key]"
            }
            lappend deck reset
        }
        set file [file join $folder "${name}_$index.txt"]
        lappend deck "tran 1u [dict get $run stop] 0 2u" "wrdata $file $vectors"
        lappend files $file
        incr index
    }
    lappend deck ".endc" ".end"

    run $folder $name $deck
    foreach file $files {
        if {![file exists $file]} {
            error "ngspice wrote no $file"
        }
    }
    return $files
}

# --------------------------------------------------------------------------
# Cycles of one run
# --------------------------------------------------------------------------

proc macro::cycles {file} {
    set table [measure::read_table $file]
    set time  [measure::column $table time]
    set level [expr {[lindex [measure::column $table v(vddl)] end] / 2.0}]
    set cycles [measure::dco_cycles $time [measure::column $table v(clk)] [measure::column $table v(bout)] $level]
    return [dict create table $table time $time cycles $cycles]
}

# Mean periods of one characterisation run, from cycle SKIP on: the DCO's
# b_out-low and b_out-high cycles, and the SCO over the same span.
proc macro::periods {file skip} {
    set run [cycles $file]
    set cycles [lrange [dict get $run cycles] $skip end]
    if {[llength $cycles] < 8} {
        error "$file holds too few DCO cycles after the first $skip"
    }
    set classes [measure::classify_periods $cycles]
    foreach bit {0 1} {
        set periods [dict get $classes $bit]
        if {[llength $periods] == 0} {
            error "$file has no DCO cycle with b_out at $bit"
        }
        set mean($bit) [expr {[tcl::mathop::+ {*}$periods] / double([llength $periods])}]
    }
    set table [dict get $run table]
    set vdda [lindex [measure::column $table v(vdda)] end]
    set edges [measure::crossings [dict get $run time] [measure::column $table v(xdut.stap)] [expr {$vdda / 2.0}] rise]
    set start [lindex $cycles 0 0]
    set end   [lindex $cycles end 1]
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $end} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 2} {
        error "$file has too few SCO edges"
    }
    set sco [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    return [dict create t0_period $mean(0) t1_period $mean(1) sco_period $sco]
}

# --------------------------------------------------------------------------
# Characterisation and trim at 27 C and 1.0 V
# --------------------------------------------------------------------------

# Two short runs of the whole macro at the two tester loads, each with its
# own codes, give the die's linear period model; the trim then runs on it.
proc macro::characterise {} {
    set runs [list \
        [dict create csens 5.0e-12 co 256 cm 64 stop 2.9e-3] \
        [dict create csens 6.5e-12 co 320 cm 96 stop 2.9e-3]]
    set files [session characterise $runs {".temp 27" ".param vdd = 1.0"}]
    set points {}
    foreach run $runs file $files {
        lappend points [dict merge [dict remove $run stop] [periods $file 8]]
    }
    set model [trim::fit_model $points]
    set codes [trim::run [list trim::count_model $model]]
    return [dict create model $model codes $codes]
}
