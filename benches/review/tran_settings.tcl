# ==========================================================================
# tran_settings.tcl: duty error of the integration settings
# ==========================================================================

namespace eval tran {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells    {stage stage_load bias cobank cmbank tapbuf}
    variable settings {1e-5 1e-4 3e-4}
    variable loads    {5.0e-12 6.5e-12}
    variable kit_load 5.0e-12
    variable t_bout   0.85e-3
    variable stop     1.2e-3
    variable windows  {low {0.50e-3 0.85e-3} high {0.90e-3 1.20e-3}}
    variable level    0.5
    variable minimum  10
    variable limit    0.08
    variable parallel 2
    variable vectors  {v(stap) v(dtap) v(run)}
    variable snapshot ""
}
source [file join $tran::root tcl review.tcl]
source [file join $tran::root tcl standin.tcl]

# --------------------------------------------------------------------------
# Periods and duty
# --------------------------------------------------------------------------

# The single rising RUN edge, which must come before the first window.
proc tran::run_time {edges windows} {
    set edges [measure::numbers $edges RUN]
    if {[llength $edges] != 1} {
        error "RUN rose [llength $edges] times, once expected"
    }
    set start [lindex [dict get $windows low] 0]
    if {[lindex $edges 0] >= $start} {
        error "RUN rose at [lindex $edges 0] s, not before the window at $start s"
    }
    return [lindex $edges 0]
}

# SCO and DCO periods in the b_out-low and b_out-high windows.
proc tran::window_periods {sco dco windows} {
    variable minimum
    set result [dict create]
    foreach state {low high} {
        lassign [dict get $windows $state] t0 t1
        dict set result sco_$state [measure::window_period $sco $t0 $t1 $minimum]
        dict set result dco_$state [measure::window_period $dco $t0 $t1 $minimum]
    }
    return $result
}

# Each DCO period is taken as a ratio to the SCO period of its own window,
# which cancels the drift common to both rings, as the characterisation
# does. The SCO period is then 1.
proc tran::duty {periods} {
    foreach key {sco_low dco_low sco_high dco_high} {
        set $key [measure::number [dict get $periods $key] $key]
        if {[set $key] <= 0} {
            error "$key must be positive, not [set $key]"
        }
    }
    return [review::duty 1.0 [expr {$dco_low / $sco_low}] [expr {$dco_high / $sco_high}]]
}

# Periods, duty, RUN time and DCO cycle count of one waveform file.
proc tran::wave_figures {file} {
    variable windows
    variable level
    set table [measure::read_table $file]
    set time  [measure::column $table time]
    foreach {name vector} {sco v(stap) dco v(dtap) run v(run)} {
        set $name [measure::crossings $time [measure::column $table $vector] $level rise]
    }
    set figures [window_periods $sco $dco $windows]
    dict set figures duty [duty $figures]
    dict set figures run [run_time $run $windows]
    dict set figures cycles [llength $dco]
    return $figures
}

# Duty error of each load in %FS against the reference, in load order.
proc tran::errors {duties references} {
    if {[llength $duties] != [llength $references] || ![llength $duties]} {
        error "[llength $duties] duties against [llength $references] references"
    }
    set result {}
    foreach duty $duties reference $references {
        lappend result [review::fs_pct $duty $reference]
    }
    return $result
}

# The coarsest setting that, with every finer one, ran at all loads and
# kept its worst duty error within LIMIT %FS. A coarse setting that passes
# after a finer one failed passes by a cancellation of errors, so the
# search ends at the first failure. ERRORS maps each reltol to its list of
# errors, or to "stopped".
proc tran::choose {errors limit} {
    set limit [measure::number $limit LIMIT]
    set chosen ""
    foreach reltol [lsort -real [dict keys $errors]] {
        set list [dict get $errors $reltol]
        if {$list eq "stopped" || abs([measure::largest_abs $list]) > $limit} {
            break
        }
        set chosen $reltol
    }
    if {$chosen eq ""} {
        error "no setting keeps the duty error within $limit %FS"
    }
    return $chosen
}

# --------------------------------------------------------------------------
# ngspice logs
# --------------------------------------------------------------------------

proc tran::read_log {file} {
    if {![file isfile $file]} {
        error "ngspice log \"$file\" is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU seconds and time points of the transient, from rusage all.
proc tran::rusage {text} {
    set result [dict create]
    foreach {key label} {cpu {Transient analysis time} points {Transient timepoints}} {
        set found [regexp -all -inline -line "^\\s*$label\\s*=(.*)\$" $text]
        if {![llength $found]} {
            error "no \"$label\" in the log"
        }
        if {[llength $found] > 2} {
            error "\"$label\" is given twice in the log"
        }
        set value [string trim [lindex $found 1]]
        if {$key eq "points"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "\"$label\" is not a count: \"$value\""
            }
        } elseif {![measure::finite $value] || $value < 0} {
            error "\"$label\" is not a time: \"$value\""
        }
        dict set result $key [expr {$value}]
    }
    return $result
}

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

# Copies the cell netlists and the SPICE and bench files of the ring-only
# deck into FOLDER, in the layout of the project, so that every run
# simulates the same netlist while cells change, and prints checksums.
proc tran::take_snapshot {folder} {
    variable root
    variable cells
    variable snapshot
    file delete -force $folder
    set files {}
    foreach cell $cells {
        lappend files [file join build netlist $cell.spice] [file join netlist $cell.spice]
    }
    foreach name {grosc_core ring sensor} {
        lappend files [file join spice $name.spice] [file join spice $name.spice]
    }
    foreach name {rings supplies} {
        lappend files [file join benches $name.spice] [file join benches $name.spice]
    }
    set sums {}
    foreach {from to} $files {
        set source [file join $root $from]
        if {![file isfile $source]} {
            error "$source is missing: run make netlist"
        }
        file mkdir [file dirname [file join $folder $to]]
        file copy $source [file join $folder $to]
        lappend sums "[file tail $to] [string range [lindex [exec md5sum $source] 0] 0 7]"
    }
    set snapshot $folder
    puts "netlists copied to $folder: [join $sums {, }]"
}

proc tran::deck {title cards reltol csens file} {
    variable cells
    variable snapshot
    variable vectors
    variable t_bout
    variable stop
    set lines [list "* $title" \
        ".lib [file join $cards cornerMOSlv.lib] mos_tt" \
        ".lib [file join $cards cornerRES.lib] res_typ" \
        ".lib [file join $cards cornerCAP.lib] cap_typ" \
        ".lib [file join $cards cornerDIO.lib] dio_tt" \
        ".include [file join $cards sg13g2_bondpad.lib]" \
        ".option reltol=$reltol method=gear" \
        ".temp 27" ".param vdd = 1.0" ".param vddl = 1.2"]
    foreach cell $cells {
        lappend lines ".include [file join $snapshot netlist $cell.spice]"
    }
    lappend lines ".include [file join $snapshot benches rings.spice]" \
        ".param rh = 50" ".param csens = $csens" ".param co = 256" ".param cm = 64" \
        ".param t_enable = 10e-6" ".param t_bout = $t_bout" \
        ".control" "save time $vectors" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "tran 1u $stop 0 2u" "rusage all" "wrdata $file $vectors" ".endc" ".end"
    return $lines
}

# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

# Each run has its own folder, whose .spiceinit loads the OSDI devices and
# puts nothing on sourcepath.
proc tran::start {job} {
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    standin::write_spiceinit $folder
    set name [dict get $job name]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join [dict get $job deck] \n]
    close $channel
    set script {cd "$1"; ngspice -b "$2" > "$3" 2>&1; echo $? > "$4.part"; mv "$4.part" "$4"}
    exec bash -c $script bash $folder $deck [file join $folder $name.log] [file join $folder $name.rc] &
}

# Status ok or stopped, the stop as {time element}, CPU seconds and time
# points. A stopped run may lack rusage, so its figures may be empty.
proc tran::finish {job} {
    set folder [dict get $job folder]
    set name [dict get $job name]
    set log [file join $folder $name.log]
    set text [read_log $log]
    set code [string trim [read [set channel [open [file join $folder $name.rc]]]]][close $channel]
    set result [dict merge $job [dict create log $log status ok stop {} cpu "" points ""]]
    set stop [review::stop_point $text]
    if {[llength $stop]} {
        dict set result status stopped
        dict set result stop $stop
        if {![catch {rusage $text} usage]} {
            set result [dict merge $result $usage]
        }
        return $result
    }
    foreach pattern {{simulation\(s\) aborted} {^Error.*} {no such vector.*}} {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice failed on $name: $line (see $log)"
        }
    }
    if {$code ne "0"} {
        error "ngspice failed on $name: exit status $code (see $log)"
    }
    return [dict merge $result [rusage $text]]
}

proc tran::report {result} {
    set label [cards_label [dict get $result cards]]
    set name [dict get $result name]
    if {[dict get $result status] eq "stopped"} {
        puts "run $name on the $label: timestep too small, [stop_text $result]"
    } else {
        puts [format "run %s on the %s: ran to the end, %.1f s CPU, %d time points" \
            $name $label [dict get $result cpu] [dict get $result points]]
    }
    flush stdout
}

proc tran::stop_text {result} {
    lassign [dict get $result stop] time element
    set text [format "stopped at %.2f us, %s" [expr {$time * 1e6}] $element]
    if {[dict get $result cpu] ne ""} {
        append text [format " (%.1f s CPU, %d time points)" [dict get $result cpu] [dict get $result points]]
    }
    return $text
}

proc tran::cards_label {cards} {
    switch -- $cards {
        kit     {return "kit cards"}
        standin {return "stand-in cards"}
    }
    error "cards must be kit or standin, not \"$cards\""
}

# Runs up to tran::parallel ngspice at once and returns one result a job,
# in the order of JOBS.
proc tran::run_jobs {jobs} {
    variable parallel
    set pending $jobs
    set running {}
    set results [dict create]
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $parallel} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $job
            lappend running $job
        }
        after 1000
        set still {}
        foreach job $running {
            if {[file exists [file join [dict get $job folder] [dict get $job name].rc]]} {
                set result [finish $job]
                report $result
                dict set results [dict get $job name] $result
            } else {
                lappend still $job
            }
        }
        set running $still
    }
    return [lmap job $jobs {dict get $results [dict get $job name]}]
}

# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

proc tran::load_label {csens} {
    return [format "%.1f pF" [expr {$csens * 1e12}]]
}

proc tran::main {} {
    variable root
    variable settings
    variable loads
    variable kit_load
    variable limit
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {![info exists env(STANDIN_CARDS)] || $env(STANDIN_CARDS) eq ""} {
        set env(STANDIN_CARDS) /tmp/grosc-standin-cards
    }

    # copy of the cards and netlists
    set folder [file join $root build review tran]
    file delete -force $folder
    file mkdir $folder
    set copy [file normalize $env(STANDIN_CARDS)]
    if {![file exists [file join $copy $standin::marker]]} {
        error "no stand-in copy in $copy: run make standin-cards"
    }
    set check [file join $folder cards]
    file mkdir $check
    standin::write_spiceinit $check
    set currents [standin::check_cards $copy $check]
    puts [format "stand-in cards in %s: gate current nmos %s A, pmos %s A (kit cards %s A, %s A)" $copy \
        [dict get $currents standin nmos] [dict get $currents standin pmos] \
        [dict get $currents kit nmos] [dict get $currents kit pmos]]
    take_snapshot [file join $folder snapshot]

    # every setting at both loads on the stand-in cards, once on the kit's
    set jobs {}
    foreach reltol $settings {
        foreach csens $loads {
            lappend jobs [job standin $copy $reltol $csens $folder]
        }
    }
    foreach reltol $settings {
        lappend jobs [job kit [standin::kit_models] $reltol $kit_load $folder]
    }
    set results [run_jobs $jobs]

    # figures of the runs that ran
    foreach result $results {
        set key [dict get $result cards],[dict get $result reltol],[dict get $result csens]
        set run($key) $result
        if {[dict get $result status] eq "ok"} {
            set figures($key) [wave_figures [dict get $result file]]
        }
    }
    set reference [lindex $settings 0]
    foreach csens $loads {
        if {![info exists figures(standin,$reference,$csens)]} {
            error "the reference run at reltol $reference and [load_label $csens] stopped"
        }
        lappend reference_duties [dict get $figures(standin,$reference,$csens) duty]
    }
    set errors [dict create]
    foreach reltol $settings {
        set duties {}
        foreach csens $loads {
            if {![info exists figures(standin,$reltol,$csens)]} {
                set duties stopped
                break
            }
            lappend duties [dict get $figures(standin,$reltol,$csens) duty]
        }
        if {$duties ne "stopped"} {
            set duties [errors $duties $reference_duties]
        }
        dict set errors $reltol $duties
    }

    puts ""
    puts "Schematic on the stand-in cards, ring-only grosc_core at tt, 1.0 V, 27 C, co 256, cm 64, gear, tran 1u"
    puts "with a 2 us step cap. b_out low from 0.50 to 0.85 ms and high from 0.90 to 1.20 ms. Each DCO period"
    puts "is taken as a ratio to the SCO period of its own window. The error is 100 * (D - D_ref) / 0.6 against"
    puts "reltol $reference. CPU is ngspice's transient analysis time."
    puts ""
    puts [format "%-7s %-7s %8s %10s %10s %10s %10s %9s %10s %8s %8s %10s" reltol load "RUN us" "SCO lo us" \
        "SCO hi us" "DCO lo us" "DCO hi us" duty "error %FS" "CPU s" points "CPU s/cyc"]
    foreach reltol $settings {
        foreach csens $loads reference_duty $reference_duties {
            set result $run(standin,$reltol,$csens)
            set head [format "%-7s %-7s" $reltol [load_label $csens]]
            if {![info exists figures(standin,$reltol,$csens)]} {
                puts "$head  [stop_text $result]"
                continue
            }
            set f $figures(standin,$reltol,$csens)
            set error [lindex [errors [list [dict get $f duty]] [list $reference_duty]] 0]
            puts [format "%s %8.2f %10.4f %10.4f %10.4f %10.4f %9.6f %+10.4f %8.1f %8d %10.3f" $head \
                [expr {[dict get $f run] * 1e6}] \
                [expr {[dict get $f sco_low] * 1e6}] [expr {[dict get $f sco_high] * 1e6}] \
                [expr {[dict get $f dco_low] * 1e6}] [expr {[dict get $f dco_high] * 1e6}] \
                [dict get $f duty] $error [dict get $result cpu] [dict get $result points] \
                [expr {[dict get $result cpu] / [dict get $f cycles]}]]
        }
    }

    puts ""
    puts "Kit's cards, the same deck at [load_label $kit_load]:"
    foreach reltol $settings {
        set result $run(kit,$reltol,$kit_load)
        if {[dict get $result status] eq "stopped"} {
            puts [format "reltol %-6s %s" $reltol [stop_text $result]]
        } else {
            puts [format "reltol %-6s ran to the end, duty %.6f, %.1f s CPU, %d time points" $reltol \
                [dict get $figures(kit,$reltol,$kit_load) duty] [dict get $result cpu] [dict get $result points]]
        }
    }

    set chosen [choose $errors $limit]
    puts ""
    puts "chosen: reltol $chosen with gear, the largest that ran at both loads within $limit %FS of duty error,"
    puts "as did every finer setting"
}

proc tran::job {cards models reltol csens folder} {
    set name "${cards}_${reltol}_[string map {. p} [format %.1f [expr {$csens * 1e12}]]]pF"
    set run_folder [file join $folder $name]
    set file [file join $run_folder $name.txt]
    set title "grosc core, integration settings, gear reltol $reltol, SCO [load_label $csens], [cards_label $cards]"
    return [dict create name $name cards $cards reltol $reltol csens $csens folder $run_folder file $file \
        deck [deck $title $models $reltol $csens $file]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tran::main} message]} {
        puts stderr "tran_settings: $message"
        exit 1
    }
}
