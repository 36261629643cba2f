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
    finish [start $folder $name $deck]
}

# Starts ngspice on DECK in FOLDER and returns the run, for finish. Runs
# started one after the other go side by side, one thread each.
proc macro::start {folder name deck} {
    file mkdir $folder
    set path [file join $folder "$name.sp"]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle

    set log [file join $folder "$name.log"]
    set times [file join $folder "$name.cpu"]
    set script {cd "$(dirname "$0")"; TIMEFORMAT='%U %S'; { time ngspice -b "$0" > "$1" 2>&1 ; } 2> "$2"}
    set pipe [open [list | bash -c $script $path $log $times] r]
    return [dict create name $name pipe $pipe log $log times $times]
}

# Waits for a run of start and checks its log.
proc macro::finish {run} {
    variable cpu
    set name [dict get $run name]
    set log  [dict get $run log]
    set failed [catch {close [dict get $run pipe]} message]
    set text [read [set handle [open $log]]][close $handle]
    foreach pattern {{Timestep too small.*} {simulation\(s\) aborted} {^Error.*} {no such vector.*}} {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice failed on $name: $line (see $log)"
        }
    }
    if {$failed} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set cpu [expr {$cpu + [tcl::mathop::+ {*}[read [set handle [open [dict get $run times]]]]]}][close $handle]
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
        ".control" "save time $vectors" "set wr_singlescale" "set wr_vecnames" "option numdgt=15"]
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
# Loop runs at one load each
# --------------------------------------------------------------------------

# A whole-macro deck at mid codes from enable to STOP, with the nodes that
# loop_figures reads. The kit's cards stop the macro near RUN with
# ngspice's default trtol of 7 and carry it with trtol 1, at about five
# times the time points.
proc macro::loop_deck {title csens stop file} {
    variable root
    global env
    set vectors {v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)}
    return [list "* $title" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root benches fixture.spice]\"" \
        ".param rh = 50" ".param csens = $csens" ".param co = 256" ".param cm = 64" \
        ".param t_enable = 10e-6" \
        ".control" "save time $vectors" "set wr_singlescale" "set wr_vecnames" "option numdgt=15" \
        "option trtol=1" \
        "tran 1u $stop 0 2u" "wrdata $file $vectors" "rusage all" ".endc" ".end"]
}

# Runs each load of LOADS (name, csens and stop) as its own ngspice
# process in its own folder under the run folder, all side by side, and
# returns the loop figures of each by name. Every run is waited for, and
# any that failed then fails the bench.
proc macro::loop_loads {loads} {
    global env
    set runs {}
    foreach {name csens stop} $loads {
        set folder [file join $env(SIGNOFF_DIR) $name]
        set file [file join $folder loop.txt]
        set deck [loop_deck "grosc loop at $csens F" $csens $stop $file]
        lappend runs $name [start $folder loop $deck] $file
    }

    set failures {}
    set figures [dict create]
    foreach {name run file} $runs {
        if {[catch {finish $run} message]} {
            lappend failures "$name: $message"
            continue
        }
        set times [analysis_times [dict get $run log]]
        if {[llength $times] != 1} {
            lappend failures "$name: the log holds [llength $times] transient analysis times, 1 expected"
            continue
        }
        if {[catch {loop_figures $file [lindex $times 0]} result]} {
            lappend failures "$name: $result"
            continue
        }
        dict set figures $name $result
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $figures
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

# --------------------------------------------------------------------------
# Characterisation and trim at 27 C and 1.0 V
# --------------------------------------------------------------------------

# Ring-only runs of the die at 27 C and 1.0 V, one at each tester load with
# its own codes: the core with b_out held low, then high from t_bout. The
# SCO period and both DCO periods of each run give the linear period model,
# and the trim then runs on it.
proc macro::characterise {} {
    variable root
    global env

    set runs [list \
        [dict create csens 5.0e-12 co 256 cm 64] \
        [dict create csens 6.5e-12 co 320 cm 96]]
    set t_bout 1.30e-3
    set stop   1.75e-3
    set vectors {v(stap) v(dtap) v(run)}

    set folder $env(SIGNOFF_DIR)
    set first [lindex $runs 0]
    set deck [list "* grosc ring-only characterisation" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".temp 27" ".param vdd = 1.0" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root benches rings.spice]\"" \
        ".param rh = 50" ".param csens = [dict get $first csens]" \
        ".param co = [dict get $first co]" ".param cm = [dict get $first cm]" \
        ".param t_enable = 10e-6" ".param t_bout = $t_bout" \
        ".control" "save time $vectors" "set wr_singlescale" "set wr_vecnames" "option numdgt=15"]
    set files {}
    set index 0
    foreach run $runs {
        if {$index > 0} {
            foreach key {csens co cm} {
                lappend deck "alterparam $key = [dict get $run $key]"
            }
            lappend deck reset
        }
        set file [file join $folder "rings_$index.txt"]
        lappend deck "tran 1u $stop 0 2u" "wrdata $file $vectors"
        lappend files $file
        incr index
    }
    lappend deck ".endc" ".end"
    run $folder rings $deck

    set points {}
    foreach run $runs file $files {
        if {![file exists $file]} {
            error "ngspice wrote no $file"
        }
        lappend points [dict merge $run [ring_periods $file $t_bout]]
    }
    set model [trim::fit_model $points]
    set codes [trim::run [list trim::count_model $model]]
    return [dict create model $model codes $codes points $points]
}

# SCO and DCO periods of one ring-only run at 1.0 V, each DCO period also
# taken as a ratio to the SCO period of its own window and scaled to the SCO
# period of the b_out-high window. Each ring's lines settle onto the gates of
# its starvers through 2 MOhm, a time constant of 0.1 to 0.2 ms. On the kit's
# cards at tt the DCO period still rose 3 % over the 0.35 ms after the bypass
# opened, about 0.17 ms after RUN, and 2 % over the 0.25 ms after the b_out
# step, so the b_out-low window opens 0.75 ms after RUN and the b_out-high
# window 0.3 ms after the step.
proc macro::ring_periods {file t_bout {settle_low 0.75e-3} {settle_high 0.3e-3}} {
    set table [measure::read_table $file]
    set time  [measure::column $table time]
    set run   [measure::crossings $time [measure::column $table v(run)] 0.5 rise]
    if {[llength $run] != 1} {
        error "$file shows [llength $run] rising RUN edges, 1 expected"
    }
    set dco   [measure::crossings $time [measure::column $table v(dtap)] 0.5 rise]
    set sco   [measure::crossings $time [measure::column $table v(stap)] 0.5 rise]
    set start ""
    foreach edge $dco {
        if {$edge >= [lindex $run 0] + $settle_low} {
            set start $edge
            break
        }
    }
    if {$start eq "" || $start >= $t_bout} {
        error "$file has too few DCO cycles before b_out rises"
    }
    set settled ""
    foreach edge $dco {
        if {$edge >= $t_bout + $settle_high} {
            set settled $edge
            break
        }
    }
    if {$settled eq ""} {
        error "$file has too few DCO cycles after b_out rises"
    }
    set end [lindex $time end]

    set low      [measure::window_period $dco $start $t_bout 5]
    set sco_low  [measure::window_period $sco $start $t_bout 5]
    set high     [measure::window_period $dco $settled $end 5]
    set sco_high [measure::window_period $sco $settled $end 5]
    return [dict create t0_period [expr {$low * $sco_high / $sco_low}] t1_period $high sco_period $sco_high]
}

# --------------------------------------------------------------------------
# Loop figures of one whole-macro run
# --------------------------------------------------------------------------

# Duty over 256 cycles from the detected lock, but not before the bias lines
# have settled, about 0.3 ms after RUN, with the core power, the flip-flop's
# late b_out changes, node 1 at the Cm changes and the CPU per DCO cycle.
proc macro::loop_figures {file cpu} {
    set lock_window    16
    set measure_cycles 256
    set settle_cycles  16
    set late_limit     100e-9

    set run    [cycles $file]
    set table  [dict get $run table]
    set time   [dict get $run time]
    set cycles [dict get $run cycles]
    set bits   [measure::bits $cycles]

    # A loop that locks too late, or never, still reads its duty over the
    # last 256 cycles, so that its rows fail on a figure.
    set lock  [measure::lock_cycle $bits $lock_window]
    if {[llength $cycles] < $settle_cycles + $measure_cycles} {
        error "$file holds [llength $cycles] DCO cycles, [expr {$settle_cycles + $measure_cycles}] needed"
    }
    set first [expr {min(max($lock - 1, $settle_cycles), [llength $cycles] - $measure_cycles)}]
    set duty [measure::duty $bits $first $measure_cycles]

    # core power over the measured cycles, VDDA and VDDL
    set start [lindex $cycles $first 0]
    set end   [lindex $cycles [expr {$first + $measure_cycles - 1}] 1]
    set power [expr {[measure::supply_power $time [measure::column $table v(vdda)] [measure::column $table i(vdda)] $start $end]
                   + [measure::supply_power $time [measure::column $table v(vddl)] [measure::column $table i(vddl)] $start $end]}]

    # flip-flop timing over the whole run, node 1 at the Cm changes in the window
    set vdda  [lindex [measure::column $table v(vdda)] end]
    set late  [measure::late_changes $time [measure::column $table v(xdut.dtap)] [measure::column $table v(xdut.b_out)] \
                   [expr {$vdda / 2}] [expr {$vdda / 2}] $late_limit]
    set rail  [measure::rail_distance $time [measure::column $table v(xdut.xcore.dtop)] [measure::column $table v(xdut.b_out)] \
                   [expr {$vdda / 2}] $start $end]

    return [dict create duty $duty power $power lock $lock late $late rail $rail cpu_cycle [expr {$cpu / [llength $cycles]}]]
}

# Transient analysis time of each run, in the order of the deck's runs
proc macro::analysis_times {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set times [regexp -all -inline -line {^Transient analysis time = (\S+)} $text]
    set result {}
    foreach {line value} $times {
        lappend result [measure::number $value "analysis time"]
    }
    return $result
}

