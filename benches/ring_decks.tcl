# ==========================================================================
# ring_decks.tcl: decks and runs of the ring-only review benches
# ==========================================================================

namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {stage stage_load bias cobank cmbank tapbuf}
    variable parallel 2

    # trtol 1 carries the kit's cards past RUN where the default of 7 stops
    # them, at about five times the time points.
    variable trtol 1
    variable standin_ready 0
    variable snapshot ""

    # RUN comes 0.24 to 0.56 ms after enable across these corners. run_by
    # bounds it with a margin, and every bench checks the RUN it measured.
    variable corners {
        tt      {mos tt res typ cap typ vdd 1.0 temp 27 vddl 1.2  run_by 0.36e-3}
        ss      {mos ss res wcs cap wcs vdd 0.9 temp 0  vddl 1.08 run_by 0.48e-3}
        ff      {mos ff res bcs cap bcs vdd 1.1 temp 70 vddl 1.32 run_by 0.29e-3}
        ss_high {mos ss res wcs cap wcs vdd 1.1 temp 0  vddl 1.32 run_by 0.585e-3}
        ff_low  {mos ff res bcs cap bcs vdd 0.9 temp 70 vddl 1.08 run_by 0.255e-3}
        ff_wcs  {mos ff res wcs cap wcs vdd 1.1 temp 70 vddl 1.32 run_by 0.36e-3}
        ss_bcs  {mos ss res bcs cap bcs vdd 0.9 temp 0  vddl 1.08 run_by 0.48e-3}
    }
}
source [file join $decks::root tcl review.tcl]
source [file join $decks::root tcl standin.tcl]

# REVIEW_JOBS and REVIEW_TRTOL replace the defaults above
if {[info exists env(REVIEW_JOBS)] && [string is integer -strict $env(REVIEW_JOBS)] && $env(REVIEW_JOBS) >= 1} {
    set decks::parallel $env(REVIEW_JOBS)
}
if {[info exists env(REVIEW_TRTOL)] && $env(REVIEW_TRTOL) ne ""} {
    set decks::trtol [measure::number $env(REVIEW_TRTOL) REVIEW_TRTOL]
}

# --------------------------------------------------------------------------
# Corners and cards
# --------------------------------------------------------------------------

# A corner of the table above, with any of its values replaced by OVERRIDES.
proc decks::corner {name {overrides {}}} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner \"$name\", not one of [dict keys $corners]"
    }
    set corner [dict merge [dict get $corners $name] $overrides]
    dict set corner name $name
    return $corner
}

proc decks::kit_folder {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    return [standin::kit_models]
}

proc decks::standin_folder {} {
    global env
    if {![info exists env(STANDIN_CARDS)] || $env(STANDIN_CARDS) eq ""} {
        set env(STANDIN_CARDS) [standin::default_cards]
    }
    return [file normalize $env(STANDIN_CARDS)]
}

# Builds the stand-in copy once a process and checks it in FOLDER, where
# the stand-in decks then run under a .spiceinit with no sourcepath.
proc decks::prepare_standin {folder} {
    variable standin_ready
    file mkdir $folder
    if {!$standin_ready} {
        kit_folder
        standin::prepare_cards [standin_folder] $folder
        set standin_ready 1
    } else {
        standin::write_spiceinit $folder
    }
}

proc decks::label {cards} {
    switch -- $cards {
        kit     {return "kit cards"}
        standin {return "stand-in cards"}
    }
    error "cards must be kit or standin, not \"$cards\""
}

# --------------------------------------------------------------------------
# Deck pieces
# --------------------------------------------------------------------------

# A corner with a sample key draws that mismatch sample, its seed the
# sample's number, from the mismatch sections of the MOS, RES and CAP cards.
proc decks::header {title corner cards {reltol 1e-4}} {
    variable trtol
    set folder [expr {$cards eq "standin" ? [standin_folder] : [kit_folder]}]
    label $cards
    set suffix ""
    set seed   ""
    if {[dict exists $corner sample] && [dict get $corner sample] ne ""} {
        set sample [dict get $corner sample]
        if {![string is integer -strict $sample] || $sample < 1} {
            error "sample must be a positive integer, not \"$sample\""
        }
        set suffix _mismatch
        set seed " seed=$sample"
    }
    return [list "* $title" \
        ".lib [file join $folder cornerMOSlv.lib] mos_[dict get $corner mos]$suffix" \
        ".lib [file join $folder cornerRES.lib] res_[dict get $corner res]$suffix" \
        ".lib [file join $folder cornerCAP.lib] cap_[dict get $corner cap]$suffix" \
        ".lib [file join $folder cornerDIO.lib] dio_[dict get $corner mos]" \
        ".option reltol=$reltol method=gear trtol=$trtol$seed" \
        ".temp [dict get $corner temp]" \
        ".param vdd = [dict get $corner vdd]" \
        ".param vddl = [dict get $corner vddl]"]
}

# Copies the cell netlists and the SPICE levels into FOLDER, so that every
# run of a bench simulates the same netlist while the cells change in the
# project, and prints their checksums. REVIEW_NETLIST names a folder that
# holds all of them, to run a bench again on an earlier netlist.
proc decks::take_snapshot {folder} {
    global env
    variable root
    variable cells
    variable snapshot
    set sources {}
    if {[info exists env(REVIEW_NETLIST)] && $env(REVIEW_NETLIST) ne ""} {
        set from [file normalize $env(REVIEW_NETLIST)]
        if {$from eq [file normalize $folder]} {
            error "REVIEW_NETLIST must not be the bench's own snapshot folder"
        }
        foreach name [list {*}$cells ring grosc_core] {
            lappend sources [file join $from $name.spice]
        }
    } else {
        foreach cell $cells {
            lappend sources [file join $root build netlist $cell.spice]
        }
        lappend sources [file join $root spice ring.spice] [file join $root spice grosc_core.spice]
    }
    foreach path $sources {
        if {![file isfile $path]} {
            error "$path is missing: run make netlist"
        }
    }
    file delete -force $folder
    file mkdir $folder
    foreach path $sources {
        set text [read [set channel [open $path r]]][close $channel]
        set text [regsub -all -line {^\.include\s+ring\.spice\s*$} $text ".include [file join $folder ring.spice]"]
        set channel [open [file join $folder [file tail $path]] w]
        puts -nonewline $channel $text
        close $channel
    }
    set snapshot $folder
    set sums {}
    foreach path $sources {
        lappend sums "[file tail $path] [string range [lindex [exec md5sum $path] 0] 0 7]"
    }
    puts "netlists from [file dirname [lindex $sources 0]] and [file dirname [lindex $sources end]], md5: [join $sums {, }]"
}

proc decks::netlist {name} {
    variable snapshot
    if {$snapshot eq ""} {
        error "no netlist snapshot taken"
    }
    return [file join $snapshot $name.spice]
}

proc decks::cell_lines {} {
    variable cells
    set lines {}
    foreach cell $cells {
        lappend lines ".include [netlist $cell]"
    }
    return $lines
}

# Supply through 10 Ohm, the tag's 300 nA reference and EN at 10 us, as
# the fixture has them.
proc decks::supply_lines {} {
    return [list \
        "vdda vdda_src 0 {vdd}" \
        "rdda vdda_src vdda 10" \
        "cdda vdda 0 1n" \
        "vref vref 0 1.2" \
        "ibias vref ibias 300n" \
        "rbias ibias 0 1g" \
        "ven en_src 0 pwl(0 0 10u 0 10.005u {vddl})" \
        "ren en_src en 10k"]
}

# --------------------------------------------------------------------------
# grosc_core with its DCO apart
# --------------------------------------------------------------------------

# grosc_core as written, renamed grosc_core_split, with RUNB brought out,
# the DCO's RUN and RUNB on pins of their own (DRUN, DRUNB) and each ring
# on its own supply pin (VDDS, VDDD). Tied back together at the top it is
# grosc_core element for element.
proc decks::split_core {} {
    set path [netlist grosc_core]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set inside 0
    set found [dict create header 0 xsco 0 xdco 0]
    set header {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+grosc_core\s} $line]} {
            set inside 1
            set header $line
            continue
        }
        if {!$inside} {
            continue
        }
        if {$header ne "" && [string index $line 0] eq "+"} {
            append header " [string range $line 1 end]"
            continue
        }
        if {$header ne ""} {
            set ports [lrange $header 2 end]
            if {"RUN" ni $ports} {
                error "grosc_core has no RUN pin"
            }
            lappend lines ".subckt grosc_core_split $ports RUNB VDDS VDDD DRUN DRUNB"
            dict set found header 1
            set header {}
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines ".ends grosc_core_split"
            set inside 0
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $fields 0]] {
            xsco {
                if {[lindex $fields 1] ne "VDD"} {
                    error "xsco of grosc_core does not start with VDD"
                }
                set line [join [lreplace $fields 1 1 VDDS]]
                dict incr found xsco
            }
            xdco {
                if {[lindex $fields 1] ne "VDD" || [lrange $fields end-2 end-1] ne {RUN RUNB}} {
                    error "xdco of grosc_core is not \"VDD ... RUN RUNB ring\""
                }
                set line [join [lreplace [lreplace $fields end-2 end-1 DRUN DRUNB] 1 1 VDDD]]
                dict incr found xdco
            }
        }
        lappend lines $line
    }
    dict for {key count} $found {
        if {$count != 1} {
            error "grosc_core: found $key $count times, expected once"
        }
    }
    return $lines
}

# --------------------------------------------------------------------------
# Core deck
# --------------------------------------------------------------------------

# OPTIONS: corner (a dict of decks::corner), cards, co, cm, sco (farads),
# bout (low, high or a toggle period in seconds), bout_start (the first
# toggle), dco (run or stop), split (1 for separate ring supplies), stop,
# vectors, file.
proc decks::core {title options} {
    set options [dict merge {co 256 cm 64 sco 5.75e-12 bout low bout_start 10e-6 dco run split 0} $options]
    set corner [dict get $options corner]
    set lines [header $title $corner [dict get $options cards]]
    lappend lines {*}[cell_lines]
    set split [expr {[dict get $options split] || [dict get $options dco] eq "stop"}]
    if {$split} {
        lappend lines ".include [netlist ring]" {*}[split_core]
    } else {
        lappend lines ".include [netlist grosc_core]"
    }
    lappend lines {*}[supply_lines] \
        ".func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}" \
        ".param co = [dict get $options co]" ".param cm = [dict get $options cm]"

    # static codes at VDDL levels through 10 kOhm
    set pins {}
    foreach bank {co cm} width {9 7} {
        for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
            lappend lines "v$bank$index ${bank}${index}_src 0 {vddl * bit($bank, $index)}" \
                "r$bank$index ${bank}${index}_src $bank$index 10k"
            lappend pins $bank$index
        }
    }

    # b_out held or toggled through 10 kOhm
    set bout [dict get $options bout]
    switch -- $bout {
        low  {lappend lines "vbout bout_src 0 0"}
        high {lappend lines "vbout bout_src 0 {vdd}"}
        default {
            set period [measure::number $bout "b_out toggle period"]
            lappend lines [format "vbout bout_src 0 pulse(0 {vdd} %.6g 10n 10n %.6g %.6g)" \
                [dict get $options bout_start] [expr {$period / 2 - 10e-9}] $period]
        }
    }
    lappend lines "rbout bout_src bout 10k"

    # the core
    if {$split} {
        set feeds [expr {[dict get $options split] ? {vdds vddd} : {vdda vdda}}]
        lassign $feeds vdds vddd
        if {[dict get $options split]} {
            lappend lines "vsco vsco_src 0 {vdd}" "rsco vsco_src vdds 10" \
                "vdco vdco_src 0 {vdd}" "rdco vdco_src vddd 10"
        }
        if {[dict get $options dco] eq "stop"} {
            set run {drun drunb}
            lappend lines "vdrun drun_src 0 0" "rdrun drun_src drun 10k" \
                "vdrunb drunb_src 0 {vdd}" "rdrunb drunb_src drunb 10k"
        } else {
            set run {run runb}
        }
        lappend lines "xcore vdda 0 ibias en sense bout $pins stap stapb dtap dtapb run runb $vdds $vddd $run grosc_core_split"
    } else {
        lappend lines "xcore vdda 0 ibias en sense bout $pins stap stapb dtap dtapb run grosc_core"
    }
    lappend lines "csensor sense 0 [dict get $options sco]"
    lappend lines {*}[control $options]
    return $lines
}

# --------------------------------------------------------------------------
# Two free-running rings
# --------------------------------------------------------------------------

# The bias and two rings, ring A on the SCO lines and ring B on the DCO
# lines, each node 1 loaded by a plain capacitor and the wire of grosc_core.
# OPTIONS: corner, cards, ca, cb (farads), hold_a and hold_b (1 keeps that
# ring in reset), line_cap (MIM added on every line, farads), supplies
# (shared, separate for a source of each ring's own, or apart for a whole
# bias and supply of each ring's own), reltol, stop, vectors, file.
proc decks::pair {title options} {
    set options [dict merge {hold_a 0 hold_b 0 line_cap 0 supplies shared reltol 1e-4} $options]
    set lines [header $title [dict get $options corner] [dict get $options cards] [dict get $options reltol]]
    lappend lines {*}[cell_lines] ".include [netlist ring]" {*}[supply_lines]
    set apart [expr {[dict get $options supplies] eq "apart"}]
    if {!$apart} {
        lappend lines "xbias vdda 0 ibias en nba pba nbb pbb run runb bias"
    }
    set side [expr {sqrt([dict get $options line_cap] / 1.5e-3)}]
    foreach ring {a b} {
        set vdd vdda
        set run_pins "run runb"
        if {$apart} {
            # a whole bias of each ring's own: nothing but the solver joins them
            set vdd vdd_$ring
            set run_pins [expr {$ring eq "a" ? "run runb" : "run_b runb_b"}]
            lappend lines "vdd_$ring vdd_${ring}_src 0 {vdd}" "rdd_$ring vdd_${ring}_src vdd_$ring 10" \
                "cdd_$ring vdd_$ring 0 1n" "vref_$ring vref_$ring 0 1.2" "ibias_$ring vref_$ring ibias_$ring 300n" \
                "rbias_$ring ibias_$ring 0 1g" "ven_$ring en_${ring}_src 0 pwl(0 0 10u 0 10.005u {vddl})" \
                "ren_$ring en_${ring}_src en_$ring 10k" \
                "xbias_$ring $vdd 0 ibias_$ring en_$ring nb$ring pb$ring nbx$ring pbx$ring $run_pins bias" \
                "xwnbx$ring nbx$ring 0 cparasitic C=50f" "xwpbx$ring pbx$ring 0 cparasitic C=50f"
        } elseif {[dict get $options supplies] eq "separate"} {
            set vdd vdd_$ring
            lappend lines "vdd_$ring vdd_${ring}_src 0 {vdd}" "rdd_$ring vdd_${ring}_src vdd_$ring 10" \
                "cdd_$ring vdd_$ring 0 1n"
        } elseif {[dict get $options supplies] ne "shared"} {
            error "supplies must be shared, separate or apart, not \"[dict get $options supplies]\""
        }
        if {[dict get $options line_cap] > 0} {
            lappend lines [format "xcnb$ring nb$ring 0 cap_cmim w=%.4g l=%.4g m=1" $side $side] \
                [format "xcpb$ring pb$ring $vdd cap_cmim w=%.4g l=%.4g m=1" $side $side]
        }
        if {[dict get $options hold_$ring]} {
            set run "hold_$ring hold_${ring}b"
            lappend lines "vhold_$ring hold_${ring}_src 0 0" "rhold_$ring hold_${ring}_src hold_$ring 10k" \
                "vhold_${ring}b hold_${ring}b_src 0 {vdd}" "rhold_${ring}b hold_${ring}b_src hold_${ring}b 10k"
        } else {
            set run $run_pins
        }
        lappend lines "xring_$ring $vdd 0 n1$ring tap$ring tapb$ring nb$ring pb$ring $run ring" \
            "c$ring n1$ring 0 [dict get $options c$ring]" \
            "xwn1$ring n1$ring 0 cparasitic C=30f" \
            "xwnb$ring nb$ring 0 cparasitic C=50f" \
            "xwpb$ring pb$ring 0 cparasitic C=50f"
    }
    lappend lines {*}[control $options]
    return $lines
}

proc decks::control {options} {
    set vectors [dict get $options vectors]
    return [list ".control" "save time $vectors" "set wr_singlescale" "set wr_vecnames" "option numdgt=14" \
        [format "tran 1u %.6g 0 2u" [dict get $options stop]] \
        "wrdata [dict get $options file] $vectors" ".endc" ".end"]
}

# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

# Each job is a dict of folder, name, deck (lines) and cards. Runs up to
# decks::parallel ngspice at once, one thread each, and returns one result
# dict a job: status (ok or stopped), stop ({time element} when stopped),
# cpu (seconds), log. Any other error line fails the bench.
proc decks::run_jobs {jobs} {
    variable parallel
    set pending $jobs
    set running {}
    set results [dict create]
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $parallel} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            lappend running [start $job]
        }
        after 500
        set still {}
        foreach entry $running {
            lassign $entry job files
            if {[file exists [dict get $files rc]]} {
                dict set results [dict get $job name] [finish $job $files]
            } else {
                lappend still $entry
            }
        }
        set running $still
    }
    set ordered {}
    foreach job $jobs {
        lappend ordered [dict get $results [dict get $job name]]
    }
    return $ordered
}

proc decks::start {job} {
    variable root
    set folder [dict get $job folder]
    file mkdir $folder
    if {[dict get $job cards] eq "standin"} {
        prepare_standin $folder
    } else {
        file copy -force [file join $root .spiceinit] $folder
    }
    set name [dict get $job name]
    set files [dict create deck [file join $folder $name.sp] log [file join $folder $name.log] \
        cpu [file join $folder $name.cpu] rc [file join $folder $name.rc]]
    file delete [dict get $files rc]
    set channel [open [dict get $files deck] w]
    puts $channel [join [dict get $job deck] \n]
    close $channel
    set script {cd "$1"; TIMEFORMAT='%U %S'; { time ngspice -b "$2" > "$3" 2>&1 ; } 2> "$4"; echo $? > "$5.part"; mv "$5.part" "$5"}
    exec bash -c $script bash $folder [dict get $files deck] [dict get $files log] [dict get $files cpu] [dict get $files rc] &
    return [list $job $files]
}

proc decks::finish {job files} {
    set text [read [set channel [open [dict get $files log]]]][close $channel]
    set code [string trim [read [set channel [open [dict get $files rc]]]]][close $channel]
    set times [read [set channel [open [dict get $files cpu]]]][close $channel]
    set cpu [expr {[llength $times] == 2 ? [tcl::mathop::+ {*}$times] : 0.0}]
    set result [dict create name [dict get $job name] cards [dict get $job cards] cpu $cpu \
        log [dict get $files log] stop {} status ok]
    set stop [review::stop_point $text]
    if {[llength $stop]} {
        dict set result status stopped
        dict set result stop $stop
        return $result
    }
    foreach pattern {{simulation\(s\) aborted} {^Error.*} {no such vector.*}} {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice failed on [dict get $job name]: $line (see [dict get $files log])"
        }
    }
    if {$code ne "0"} {
        error "ngspice failed on [dict get $job name]: exit status $code (see [dict get $files log])"
    }
    return $result
}

# Runs JOBS on the kit's cards; every job that stops there is reported and
# run again on the stand-in cards in STANDIN_FOLDER. Returns, in the order
# of JOBS, the results of the runs whose figures count, each with its file.
proc decks::run_kit_first {jobs standin_folder} {
    set kept [dict create]
    set again {}
    foreach job $jobs result [run_jobs $jobs] {
        report $result
        if {[dict get $result status] eq "stopped"} {
            set file [file join $standin_folder [file tail [dict get $job file]]]
            set swap [list [dict get $job file] $file [kit_folder] [standin_folder]]
            set deck [lmap line [dict get $job deck] {string map $swap $line}]
            lappend again [dict merge $job [dict create folder $standin_folder cards standin deck $deck file $file]]
        } else {
            dict set kept [dict get $job name] [dict merge $result [dict create file [dict get $job file]]]
        }
    }
    if {[llength $again]} {
        foreach job $again result [run_jobs $again] {
            report $result
            if {[dict get $result status] eq "stopped"} {
                error "[dict get $job name] stopped on the stand-in cards as well"
            }
            dict set kept [dict get $job name] [dict merge $result [dict create file [dict get $job file]]]
        }
    }
    set ordered {}
    foreach job $jobs {
        lappend ordered [dict get $kept [dict get $job name]]
    }
    return $ordered
}

proc decks::report {result} {
    set name [dict get $result name]
    set label [label [dict get $result cards]]
    if {[dict get $result status] eq "stopped"} {
        lassign [dict get $result stop] time element
        puts [format "run %s on the %s: STOPPED with 'timestep too small' at %.2f us, %s (%.0f s CPU, %s)" \
            $name $label [expr {$time * 1e6}] $element [dict get $result cpu] [dict get $result log]]
    } else {
        puts [format "run %s on the %s: ran to the end, %.0f s CPU" $name $label [dict get $result cpu]]
    }
    flush stdout
}

# --------------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------------

# Rising crossings of VECTOR at half the supply.
proc decks::edges {table vector vdd} {
    set time [measure::column $table time]
    return [measure::crossings $time [measure::column $table $vector] [expr {$vdd / 2.0}] rise]
}

# The time RUN rose, checked against the corner's bound.
proc decks::run_time {table corner} {
    set rises [edges $table v(run) [dict get $corner vdd]]
    if {[llength $rises] != 1} {
        error "RUN rose [llength $rises] times"
    }
    set run [lindex $rises 0]
    if {$run > [dict get $corner run_by]} {
        error [format "RUN rose at %.1f us, after the corner's bound of %.1f us" \
            [expr {$run * 1e6}] [expr {[dict get $corner run_by] * 1e6}]]
    }
    return $run
}
