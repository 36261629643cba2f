# ==========================================================================
# tran_settings.tcl: duty error of the integration settings
# ==========================================================================

namespace eval tran {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells    {stage stage_load bias cobank cmbank tapbuf}
    variable settings {
        {gear 1e-5 1}
        {gear 1e-4 1}
        {trap 1e-4 1}
        {gear 1e-4 3}
        {trap 1e-4 3}
    }
    variable methods  {gear trap}
    variable cards    {kit standin}
    variable loads    {5.0e-12 6.5e-12}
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

if {[info exists env(REVIEW_JOBS)] && [string is integer -strict $env(REVIEW_JOBS)] && $env(REVIEW_JOBS) >= 1} {
    set tran::parallel $env(REVIEW_JOBS)
}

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

# --------------------------------------------------------------------------
# Settings and choice
# --------------------------------------------------------------------------

# A setting is {method reltol trtol}.
proc tran::setting {value} {
    variable methods
    if {[llength $value] != 3} {
        error "a setting is {method reltol trtol}, not \"$value\""
    }
    lassign $value method reltol trtol
    if {$method ni $methods} {
        error "method must be one of $methods, not \"$method\""
    }
    foreach name {reltol trtol} {
        set $name [measure::number [set $name] $name]
        if {[set $name] <= 0} {
            error "$name must be positive, not [set $name]"
        }
    }
    return [list $method $reltol $trtol]
}

proc tran::setting_label {value} {
    lassign $value method reltol trtol
    return "$method, reltol $reltol, trtol $trtol"
}

# True if setting A is B or finer in every part. Trap is ordered after
# gear because it is the step away from the reference's method.
proc tran::finer {a b} {
    variable methods
    lassign [setting $a] method_a reltol_a trtol_a
    lassign [setting $b] method_b reltol_b trtol_b
    return [expr {[lsearch $methods $method_a] <= [lsearch $methods $method_b]
        && $reltol_a <= $reltol_b && $trtol_a <= $trtol_b}]
}

# The setting of least COST among those that ran at all loads within LIMIT
# %FS of duty error, as did every finer setting. A coarse setting that
# passes after a finer one failed passes by a cancellation of errors, so it
# does not count. ERRORS maps each setting to its list of errors, or to
# "stopped"; COSTS maps each setting to its Newton iterations.
proc tran::choose {errors costs limit} {
    set limit [measure::number $limit LIMIT]
    set passed [dict create]
    dict for {key list} $errors {
        setting $key
        dict set passed $key [expr {$list ne "stopped" && abs([measure::largest_abs $list]) <= $limit}]
    }
    set chosen ""
    foreach key [dict keys $errors] {
        set counts 1
        foreach other [dict keys $errors] {
            if {[finer $other $key] && ![dict get $passed $other]} {
                set counts 0
            }
        }
        if {!$counts} {
            continue
        }
        if {![dict exists $costs $key]} {
            error "no cost for [setting_label $key]"
        }
        set cost [measure::number [dict get $costs $key] "the cost of [setting_label $key]"]
        if {$chosen eq "" || $cost < $least} {
            set chosen $key
            set least $cost
        }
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

# CPU seconds, time points and Newton iterations of the transient, from
# rusage all.
proc tran::rusage {text} {
    set result [dict create]
    foreach {key label} {cpu {Transient analysis time} points {Transient timepoints}
            iterations {Transient iterations}} {
        set found [regexp -all -inline -line "^\\s*$label\\s*=(.*)\$" $text]
        if {![llength $found]} {
            error "no \"$label\" in the log"
        }
        if {[llength $found] > 2} {
            error "\"$label\" is given twice in the log"
        }
        set value [string trim [lindex $found 1]]
        if {$key ne "cpu"} {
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

proc tran::deck {title cards setting csens file} {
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
        ".option [format {method=%s reltol=%s trtol=%s} {*}$setting]" \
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
    set result [dict merge $job [dict create log $log status ok stop {} cpu "" points "" iterations ""]]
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
        puts [format "run %s on the %s: ran to the end, %.1f s CPU, %d time points, %d iterations" \
            $name $label [dict get $result cpu] [dict get $result points] [dict get $result iterations]]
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

# The duty of every run that ran at every load, by setting. A run that
# stopped gives "stopped".
proc tran::duties {figures kind csens_list} {
    variable settings
    set result [dict create]
    foreach value $settings {
        set list {}
        foreach csens $csens_list {
            set key [list $kind $value $csens]
            if {![dict exists $figures $key]} {
                set list stopped
                break
            }
            lappend list [dict get $figures $key duty]
        }
        dict set result $value $list
    }
    return $result
}

# Table and choice of one set of cards, printed to CHANNEL.
proc tran::compare {kind runs figures {channel stdout}} {
    variable settings
    variable loads
    variable limit
    variable windows
    set reference [lindex $settings 0]
    set duties [duties $figures $kind $loads]
    set reference_duties [dict get $duties $reference]

    puts $channel ""
    puts $channel "Schematic on the [cards_label $kind], ring-only grosc_core at tt, 1.0 V, 27 C, co 256, cm 64, tran 1u"
    puts $channel [format "with a 2 us step cap. b_out low from %.2f to %.2f ms and high from %.2f to %.2f ms. Each DCO" \
        {*}[lmap t [concat [dict get $windows low] [dict get $windows high]] {expr {$t * 1e3}}]]
    puts $channel "period is taken as a ratio to the SCO period of its own window. The error is 100 * (D - D_ref) / 0.6"
    puts $channel "against [setting_label $reference]. CPU is ngspice's transient analysis time, iterations its"
    puts $channel "transient Newton iterations."
    puts $channel ""
    puts $channel [format "%-6s %-7s %-5s %-7s %8s %10s %10s %10s %10s %9s %10s %8s %8s %10s %9s" method reltol trtol load \
        "RUN us" "SCO lo us" "SCO hi us" "DCO lo us" "DCO hi us" duty "error %FS" "CPU s" points iterations "CPU s/cyc"]
    set errors [dict create]
    set costs [dict create]
    foreach value $settings {
        dict set costs $value 0
        set index -1
        foreach csens $loads {
            incr index
            set key [list $kind $value $csens]
            set result [dict get $runs $key]
            set head [format "%-6s %-7s %-5s %-7s" {*}$value [load_label $csens]]
            if {![dict exists $figures $key]} {
                puts $channel "$head  [stop_text $result]"
                continue
            }
            dict incr costs $value [dict get $result iterations]
            set figure [dict get $figures $key]
            set error "-"
            if {$reference_duties ne "stopped"} {
                set error [format %+.4f [lindex [errors [list [dict get $figure duty]] \
                    [list [lindex $reference_duties $index]]] 0]]
            }
            puts $channel [format "%s %8.2f %10.4f %10.4f %10.4f %10.4f %9.6f %10s %8.1f %8d %10d %9.3f" $head \
                [expr {[dict get $figure run] * 1e6}] \
                [expr {[dict get $figure sco_low] * 1e6}] [expr {[dict get $figure sco_high] * 1e6}] \
                [expr {[dict get $figure dco_low] * 1e6}] [expr {[dict get $figure dco_high] * 1e6}] \
                [dict get $figure duty] $error [dict get $result cpu] [dict get $result points] \
                [dict get $result iterations] [expr {[dict get $result cpu] / [dict get $figure cycles]}]]
        }
        set list [dict get $duties $value]
        if {$list ne "stopped" && $reference_duties ne "stopped"} {
            set list [errors $list $reference_duties]
        }
        dict set errors $value $list
    }

    if {$reference_duties eq "stopped"} {
        error "the reference, [setting_label $reference], stopped on the [cards_label $kind]"
    }
    set chosen [choose $errors $costs $limit]
    puts $channel ""
    if {[setting $chosen] eq [setting $reference]} {
        puts $channel "no setting on the [cards_label $kind] ran at both loads within $limit %FS of duty error,"
        puts $channel "as did every finer setting, other than the reference"
    } else {
        puts $channel "chosen on the [cards_label $kind]: [setting_label $chosen], the fewest Newton iterations of the"
        puts $channel "settings that ran at both loads within $limit %FS of duty error, as did every finer setting"
    }
    return $chosen
}

proc tran::main {argv} {
    variable root
    variable settings
    variable loads
    variable cards
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set kinds [expr {[llength $argv] ? $argv : $cards}]
    foreach kind $kinds {
        cards_label $kind
    }
    foreach value $settings {
        setting $value
    }

    # cards and a copy of the netlists
    set folder [file join $root build review tran]
    file delete -force $folder
    file mkdir $folder
    set models [dict create]
    if {"kit" in $kinds} {
        dict set models kit [standin::kit_models]
    }
    if {"standin" in $kinds} {
        if {![info exists env(STANDIN_CARDS)] || $env(STANDIN_CARDS) eq ""} {
            set env(STANDIN_CARDS) [standin::default_cards]
        }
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
        dict set models standin $copy
    }
    take_snapshot [file join $folder snapshot]

    # the reference first, since it takes longest
    set jobs {}
    foreach value $settings {
        foreach kind $kinds {
            foreach csens $loads {
                lappend jobs [job $kind [dict get $models $kind] $value $csens $folder]
            }
        }
    }
    set runs [dict create]
    set figures [dict create]
    foreach result [run_jobs $jobs] {
        set key [list [dict get $result cards] [dict get $result setting] [dict get $result csens]]
        dict set runs $key $result
        if {[dict get $result status] eq "ok"} {
            dict set figures $key [wave_figures [dict get $result file]]
        }
    }

    set failures {}
    foreach kind $kinds {
        if {[catch {compare $kind $runs $figures} message]} {
            lappend failures "no choice on the [cards_label $kind]: $message"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

proc tran::job {cards models value csens folder} {
    lassign $value method reltol trtol
    set name "${cards}_${method}_${reltol}_trtol${trtol}_[string map {. p} [format %.1f [expr {$csens * 1e12}]]]pF"
    set run_folder [file join $folder $name]
    set file [file join $run_folder $name.txt]
    set title "grosc core, integration settings, [setting_label $value], SCO [load_label $csens], [cards_label $cards]"
    return [dict create name $name cards $cards setting $value csens $csens folder $run_folder file $file \
        deck [deck $title $models $value $csens $file]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tran::main $argv} message]} {
        puts stderr "tran_settings: $message"
        exit 1
    }
}
