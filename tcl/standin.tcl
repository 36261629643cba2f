# ==========================================================================
# standin.tcl: sign-off benches on the stand-in model cards
# ==========================================================================

namespace eval standin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable name_pattern {[A-Za-z_][A-Za-z0-9_]*}
    variable marker ".grosc-standin-cards"
    variable osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable processes {tt ss ff}
    variable extremes {typ wcs bcs}
    variable error_patterns {{Timestep too small.*} {.*simulation\(s\) aborted.*} {^Error.*}}
}

# --------------------------------------------------------------------------
# TOML values
# --------------------------------------------------------------------------

# Reads one value from TEXT at index *AT. Strings, numbers, booleans, arrays
# and inline tables are enough for the sign-off configuration.
proc standin::toml_value {text at_name} {
    variable number
    upvar 1 $at_name at
    regexp -indices {^\s*} [string range $text $at end] space
    set at [expr {$at + [lindex $space 1] + 1}]
    set rest [string range $text $at end]

    if {[regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} {
        incr at [string length $match]
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {[regexp "^(?:$number)(?!\[A-Za-z0-9_.\])" $rest match]} {
        incr at [string length $match]
        return $match
    }
    if {[regexp {^(true|false)(?![A-Za-z0-9_])} $rest match]} {
        incr at [string length $match]
        return $match
    }
    if {[string index $rest 0] eq "\["} {
        incr at
        set items {}
        while 1 {
            toml_skip $text at
            if {[string index $text $at] eq "\]"} {
                incr at
                return $items
            }
            lappend items [toml_value $text at]
            toml_skip $text at
            set next [string index $text $at]
            if {$next eq ","} {
                incr at
            } elseif {$next ne "\]"} {
                error "expected , or \] in an array"
            }
        }
    }
    if {[string index $rest 0] eq "\{"} {
        incr at
        set table [dict create]
        toml_skip $text at
        if {[string index $text $at] eq "\}"} {
            incr at
            return $table
        }
        while 1 {
            toml_skip $text at
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $at end] match key]} {
                error "expected key = value in an inline table"
            }
            incr at [string length $match]
            if {[dict exists $table $key]} {
                error "key \"$key\" given twice in an inline table"
            }
            dict set table $key [toml_value $text at]
            toml_skip $text at
            set next [string index $text $at]
            incr at
            if {$next eq "\}"} {
                return $table
            }
            if {$next ne ","} {
                error "expected , or \} in an inline table"
            }
        }
    }
    error "no value at \"[string range $rest 0 20]\""
}

proc standin::toml_skip {text at_name} {
    upvar 1 $at_name at
    while {[string is space -strict [string index $text $at]]} {
        incr at
    }
}

# --------------------------------------------------------------------------
# TOML tables
# --------------------------------------------------------------------------

# Returns the entries of one table of FILE as a list of dicts: every
# [[KIND]] entry for an array of tables, or the one [KIND] table. Lines of
# other tables are skipped unread; a line of a wanted entry that is not a
# plain "key = value" fails.
proc standin::toml_entries {file kind {array 1}} {
    if {![file isfile $file]} {
        error "configuration \"$file\" is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set entries {}
    set entry {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set bare [string trim $line]
        if {$bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }

        # table headers
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(?:#.*)?$} $bare -> open name close]} {
            if {[string length $open] != [string length $close]} {
                error "$file:$number: garbled table header \"$bare\""
            }
            if {$inside} {
                lappend entries $entry
            }
            set wanted [expr {$name eq $kind && ([string length $open] == 2) == $array}]
            if {$name eq $kind && !$wanted} {
                error "$file:$number: \[$kind\] is given in the wrong form"
            }
            set inside $wanted
            set entry [dict create]
            continue
        }
        if {!$inside} {
            continue
        }

        # key = value lines of a wanted entry
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $bare -> key value_text]} {
            error "$file:$number: garbled line \"$bare\""
        }
        if {[dict exists $entry $key]} {
            error "$file:$number: key \"$key\" given twice"
        }
        set at 0
        if {[catch {toml_value $value_text at} value]} {
            error "$file:$number: garbled value of $key ($value)"
        }
        set tail [string trim [string range $value_text $at end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "$file:$number: garbled value of $key, \"$tail\" left over"
        }
        dict set entry $key $value
    }
    if {$inside} {
        lappend entries $entry
    }
    if {!$array && [llength $entries] > 1} {
        error "$file: \[$kind\] given [llength $entries] times"
    }
    return $entries
}

proc standin::required {entry keys what} {
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$what has no $key"
        }
    }
}

proc standin::check_number {value what} {
    variable number
    if {![regexp "^(?:$number)\$" $value]} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

# --------------------------------------------------------------------------
# Benches of the sign-off configuration
# --------------------------------------------------------------------------

proc standin::bench_entry {file name} {
    variable name_pattern
    set found {}
    foreach entry [toml_entries $file bench] {
        required $entry name "a \[\[bench\]\] entry of $file"
        if {[dict get $entry name] eq $name} {
            if {$found ne ""} {
                error "$file names bench $name twice"
            }
            set found $entry
        }
    }
    if {$found eq ""} {
        error "$file has no bench $name"
    }
    if {![regexp "^$name_pattern\$" $name]} {
        error "bench name \"$name\" is not one word"
    }

    set has_deck    [dict exists $found deck]
    set has_command [dict exists $found command]
    if {$has_deck == $has_command} {
        error "bench $name must give one of deck and command"
    }
    if {$has_command && [dict exists $found post]} {
        error "bench $name gives post with a command"
    }
    if {$has_command && ![dict exists $found cell]} {
        error "command bench $name names no cell"
    }

    set bench [dict create name $name kind [expr {$has_deck ? "deck" : "command"}] cell {} post ""]
    foreach key {deck post command cell} {
        if {[dict exists $found $key]} {
            dict set bench $key [dict get $found $key]
        }
    }
    return $bench
}

proc standin::library {file} {
    set entries [toml_entries $file library 0]
    if {![llength $entries]} {
        error "$file has no \[library\]"
    }
    set library [lindex $entries 0]
    required $library {cells schematic} "\[library\] of $file"
    if {![string match "*\{cell\}*" [dict get $library schematic]]} {
        error "\[library\] schematic of $file holds no {cell}"
    }
    return $library
}

proc standin::spice_options {file} {
    set entries [toml_entries $file spice 0]
    if {![llength $entries] || ![dict exists [lindex $entries 0] options]} {
        return ""
    }
    return [dict get [lindex $entries 0] options]
}

# --------------------------------------------------------------------------
# Corners of the limits file
# --------------------------------------------------------------------------

proc standin::corner_entry {file name} {
    variable processes
    variable extremes
    variable name_pattern
    set found {}
    foreach entry [toml_entries $file corner] {
        required $entry name "a \[\[corner\]\] entry of $file"
        if {[dict get $entry name] eq $name} {
            if {$found ne ""} {
                error "$file names corner $name twice"
            }
            set found $entry
        }
    }
    if {$found eq ""} {
        error "$file has no corner $name"
    }
    required $found {process vdd temp} "corner $name"

    set corner [dict create name $name res typ cap typ hbt typ params {}]
    foreach key {process vdd temp res cap hbt params} {
        if {[dict exists $found $key]} {
            dict set corner $key [dict get $found $key]
        }
    }
    if {[dict get $corner process] ni $processes} {
        error "corner $name: process must be one of $processes, not \"[dict get $corner process]\""
    }
    foreach key {res cap hbt} {
        if {[dict get $corner $key] ni $extremes} {
            error "corner $name: $key must be one of $extremes, not \"[dict get $corner $key]\""
        }
    }
    check_number [dict get $corner vdd] "corner $name: vdd"
    check_number [dict get $corner temp] "corner $name: temp"
    if {[catch {dict size [dict get $corner params]}]} {
        error "corner $name: params is not a table"
    }
    dict for {key value} [dict get $corner params] {
        if {![regexp "^$name_pattern\$" $key]} {
            error "corner $name: parameter name \"$key\" is not one word"
        }
        check_number $value "corner $name: parameter $key"
    }
    return $corner
}

# Splits "csens=6.5e-12,vdd=0.9" into a dict of names and numbers.
proc standin::at_values {text} {
    variable name_pattern
    set values [dict create]
    if {[string trim $text] eq ""} {
        return $values
    }
    foreach pair [split $text ,] {
        if {![regexp "^\\s*($name_pattern)\\s*=\\s*(\\S+)\\s*\$" $pair -> key value]} {
            error "garbled AT entry \"$pair\", expected name=number"
        }
        set key [string tolower $key]
        if {[dict exists $values $key]} {
            error "AT gives $key twice"
        }
        dict set values $key [check_number $value "AT value of $key"]
    }
    return $values
}

# Applies AT values to CORNER: vdd and temp replace the corner's own,
# any other name joins its parameters.
proc standin::corner_at {corner at} {
    dict for {key value} $at {
        if {$key in {vdd temp}} {
            dict set corner $key $value
        } else {
            dict set corner params $key $value
        }
    }
    return $corner
}

# --------------------------------------------------------------------------
# Header and cells
# --------------------------------------------------------------------------

# EXTRA goes on an .option line of its own after the sign-off's OPTIONS,
# since ngspice keeps the first value of a name given twice on one line.
proc standin::header_text {corner cards sample options {extra ""}} {
    set name    [dict get $corner name]
    set process [dict get $corner process]
    set suffix  [expr {$sample eq "" ? "" : "_mismatch"}]
    if {$sample ne "" && (![string is integer -strict $sample] || $sample < 1)} {
        error "sample must be a positive integer, not \"$sample\""
    }
    set seed    [expr {$sample eq "" ? 1 : $sample}]

    set title "* $name temp=[dict get $corner temp] vdd=[dict get $corner vdd]"
    if {$sample ne ""} {
        append title " sample $sample"
    }
    set lines [list $title \
        ".lib [file join $cards cornerMOSlv.lib] mos_$process$suffix" \
        ".lib [file join $cards cornerMOShv.lib] mos_$process$suffix" \
        ".lib [file join $cards cornerRES.lib] res_[dict get $corner res]$suffix" \
        ".lib [file join $cards cornerCAP.lib] cap_[dict get $corner cap]$suffix" \
        ".lib [file join $cards cornerHBT.lib] hbt_[dict get $corner hbt]$suffix" \
        ".lib [file join $cards cornerDIO.lib] dio_$process" \
        ".include [file join $cards sg13g2_bondpad.lib]" \
        [string trimright ".option seed=$seed $options"]]
    if {[string trim $extra] ne ""} {
        lappend lines ".option [string trim $extra]"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {key value} [dict get $corner params] {
        lappend lines ".param $key=$value"
    }
    return "[join $lines \n]\n"
}

proc standin::cells_text {bench cells pattern} {
    set text "* The cells of bench $bench\n"
    foreach cell $cells {
        set path [string map [list "{cell}" $cell] $pattern]
        if {![file isfile $path]} {
            error "netlist of cell $cell is missing: $path"
        }
        set channel [open $path r]
        append text "* $cell\n" [string trimright [read $channel]] "\n\n"
        close $channel
    }
    return $text
}

# Names of the header's parameters, which a deck must not set again, since
# ngspice takes the last of two .param lines.
proc standin::header_names {corner} {
    return [list vdd {*}[dict keys [dict get $corner params]]]
}

# The run deck: the deck's title, the header and the cells first, then the
# deck with its own model and cell lines dropped and every other include
# made absolute from the deck's folder.
proc standin::run_deck_text {deck_text deck_folder header cells cell_names names} {
    set lines [split [string trimright $deck_text \n] \n]
    set result [list [lindex $lines 0] ".include \"$header\"" ".include \"$cells\""]
    foreach line [lrange $lines 1 end] {
        set bare [string trim $line]
        if {[regexp -nocase {^\.lib\s} $bare] || [regexp -nocase {^\.temp\s} $bare]} {
            lappend result "* dropped: $bare"
            continue
        }
        if {[regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $bare -> key]
            && [string tolower $key] in $names} {
            lappend result "* dropped: $bare"
            continue
        }
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $bare -> path]} {
            if {[file rootname [file tail $path]] in $cell_names} {
                lappend result "* dropped: $bare"
                continue
            }
            lappend result ".include \"[file normalize [file join $deck_folder $path]]\""
            continue
        }
        lappend result $line
    }
    return "[join $result \n]\n"
}

# --------------------------------------------------------------------------
# Logs and figures
# --------------------------------------------------------------------------

proc standin::error_lines {text} {
    variable error_patterns
    set found {}
    foreach pattern $error_patterns {
        foreach line [regexp -all -inline -line -- $pattern $text] {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Every "name = number" line of TEXT, as "LABEL: BENCH.name = number".
# ngspice's measure lines may carry "from= ... to= ..." after the value. A
# one-word name followed by anything else is a garbled figure and fails.
proc standin::figure_lines {text bench label} {
    variable number
    set figures {}
    foreach line [split $text \n] {
        # ngspice's rusage report, not a figure
        if {[regexp {^\s*Stack = [0-9]+ bytes\.\s*$} $line]} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        if {![regexp "^\\s*($number)((?:\\s+\[A-Za-z\]+=\\s*$number)*)\\s*\$" $rest -> value]} {
            error "garbled figure line \"[string trim $line]\""
        }
        lappend figures "$label: $bench.$name = $value"
    }
    return $figures
}

# --------------------------------------------------------------------------
# The run-time copy of the cards
# --------------------------------------------------------------------------

proc standin::kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $models]} {
        error "the kit's model folder $models is missing"
    }
    return $models
}

# Sets every swigate = 1.0 of TEXT to 0.0; returns the text and the count.
proc standin::gate_current_off {text} {
    set count [regsub -all -nocase {(\mswigate\s*=\s*)1\.0(?![0-9])} $text {\10.0} result]
    return [list $result $count]
}

# Makes every relative .include of TEXT that names a file in FOLDER
# absolute; returns the text and the count. ngspice searches sourcepath
# before the including file's folder, so a relative include of the copy
# would load the kit's own file wherever sourcepath holds the kit's models.
proc standin::absolute_includes {text folder} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s/]+)"?(\s*)$} $line -> head name tail]
            && [file isfile [file join $folder $name]]} {
            set line "$head\"[file join $folder $name]\"$tail"
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

# The copy's folder unless STANDIN_CARDS names another: one for each
# checkout, in its build folder, which git ignores.
proc standin::default_cards {} {
    variable root
    return [file join $root build standin-cards]
}

# The copy may lie in the checkout's build folder or outside the checkout,
# never among its committed files.
proc standin::check_cards_folder {folder} {
    variable root
    set folder [file normalize $folder]
    set build [file join $root build]
    if {$folder eq $build || [string match "$build/*" $folder]} {
        if {$folder eq $build} {
            error "the stand-in cards need a folder of their own in build/, not build/ itself"
        }
        return $folder
    }
    if {$folder eq $root || [string match "$root/*" $folder]} {
        error "the stand-in cards must lie in build/ or outside the repository, not in $folder"
    }
    return $folder
}

# Copies the kit's cards to FOLDER with the gate current off. A folder
# already there is replaced only if an earlier copy left its marker in it.
proc standin::build_cards {folder} {
    variable marker
    set folder [check_cards_folder $folder]
    if {[file exists $folder]} {
        if {![file exists [file join $folder $marker]]} {
            error "$folder exists and holds no earlier stand-in copy; remove it or choose another STANDIN_CARDS"
        }
        file delete -force $folder
    }
    file mkdir [file dirname $folder]
    file copy [kit_models] $folder

    set changed [dict create sg13g2_moslv_parm.lib 0 sg13g2_moshv_parm.lib 0 includes 0]
    foreach path [glob -directory $folder *.lib] {
        set name [file tail $path]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        lassign [absolute_includes $text $folder] text count
        dict incr changed includes $count
        if {[dict exists $changed $name]} {
            lassign [gate_current_off $text] text count
            dict set changed $name $count
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[dict get $changed sg13g2_moslv_parm.lib] == 0} {
        error "no swigate = 1.0 found in the copy's sg13g2_moslv_parm.lib"
    }
    if {[dict get $changed includes] == 0} {
        error "no relative include found in the copy's cards"
    }
    set channel [open [file join $folder $marker] w]
    puts $channel "run-time copy of [kit_models] with swigate = 0.0, never to be committed"
    close $channel
    return $changed
}

# A run folder's .spiceinit loads the OSDI devices only, and SOURCEPATH
# adds the kit's model folder to sourcepath for the check that the copy
# holds against it.
proc standin::write_spiceinit {folder {sourcepath 0}} {
    variable osdi
    global env
    set lines [list "set num_threads=1"]
    if {$sourcepath} {
        lappend lines "setcs sourcepath = ( \$sourcepath [kit_models] )"
    }
    foreach name $osdi {
        lappend lines "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $name]'"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# --------------------------------------------------------------------------
# Gate-current check
# --------------------------------------------------------------------------

# The device's own gate currents are read, since a source's branch current
# carries the solver's rounding (2e-16 A) even with the gate current off.
proc standin::gate_deck_text {cards} {
    set device(n) n.xn.nsg13_lv_nmos
    set device(p) n.xp.nsg13_lv_pmos
    set lines [list "* gate current of one sg13_lv_nmos and one sg13_lv_pmos" \
        ".lib [file join $cards cornerMOSlv.lib] mos_tt" \
        "vgn gn 0 1.0" \
        "vgp gp 0 1.0" \
        "xn 0 gn 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
        "xp 0 gp 0 0 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
        ".control" "op"]
    foreach type {n p} {
        set d $device($type)
        lappend lines "let gate_$type = @$d\[igs\] + @$d\[igd\] + @$d\[igb\]" \
            "echo \"gate_${type}mos = \$&gate_$type\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc standin::gate_currents {text} {
    variable number
    set currents [dict create]
    foreach type {nmos pmos} {
        set values [regexp -all -inline -line "^\\s*gate_$type\\s*=\\s*(\\S*)\\s*\$" $text]
        if {[llength $values] == 0} {
            error "no gate current of the $type in the log"
        }
        if {[llength $values] > 2} {
            error "the $type's gate current is given twice"
        }
        set value [lindex $values 1]
        if {![regexp "^$number\$" $value]} {
            error "gate current of the $type is not a number: \"$value\""
        }
        dict set currents $type $value
    }
    return $currents
}

# CARDS is standin or kit: the stand-in's gate currents must be exactly 0,
# the kit's must not.
proc standin::check_gate {text cards} {
    if {$cards ni {standin kit}} {
        error "cards must be standin or kit, not \"$cards\""
    }
    set currents [gate_currents $text]
    dict for {type value} $currents {
        set zero [expr {$value == 0.0}]
        if {$cards eq "standin" && !$zero} {
            error "the stand-in cards give the $type a gate current of $value A, so they are not in force"
        }
        if {$cards eq "kit" && $zero} {
            error "the kit's cards give the $type no gate current, so the check cannot tell the card sets apart"
        }
    }
    return $currents
}

# Runs ngspice on TEXT in FOLDER. With PERIOD, the DCO period that the
# bench expects, it prints its progress every few seconds while it runs.
proc standin::run_ngspice {folder name text {period ""}} {
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {$period eq ""} {
        set failed [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $deck $log} message]
    } else {
        lassign [watch_ngspice $folder $deck $log [tran_stop $text] $period] failed message
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set errors [error_lines $output]
    if {[llength $errors]} {
        error "ngspice failed on $deck: [lindex $errors 0] (see $log)"
    }
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    return $output
}

# --------------------------------------------------------------------------
# Progress of a long run
# --------------------------------------------------------------------------

# A SPICE number with its scale suffix, e.g. 6.0m or 2u
proc standin::spice_number {word} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase "^($number)(t|g|meg|k|mil|m|u|n|p|f)?\[a-z\]*\$" $word -> value scale]} {
        error "\"$word\" is not a SPICE number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $scale]]}]
}

# Stop time of the deck's one tran command
proc standin::tran_stop {text} {
    set found [regexp -all -inline -line -nocase {^\s*\.?tran\s+(\S+)\s+(\S+)} $text]
    if {[llength $found] != 3} {
        error "the deck holds [expr {[llength $found] / 3}] tran commands, 1 expected for its progress"
    }
    set stop [spice_number [lindex $found 2]]
    if {$stop <= 0} {
        error "the deck's tran stops at $stop s"
    }
    return $stop
}

# One progress line from the log that ngspice has written so far, with
# the cycles estimated from the expected DCO PERIOD.
proc standin::progress_line {log stop period seconds} {
    variable number
    set values [regexp -all -inline "Reference value\\s*:\\s*(\\S+)" $log]
    if {![llength $values]} {
        return [format "ngspice: starting, %d s wall" $seconds]
    }
    set time [lindex $values end]
    if {![regexp "^$number\$" $time]} {
        error "ngspice's progress time \"$time\" is not a number"
    }
    return [format "ngspice: %.2f of %.2f ms simulated, about %d of %d DCO cycles, %d s wall" \
        [expr {$time * 1e3}] [expr {$stop * 1e3}] [expr {int($time / $period)}] \
        [expr {int($stop / $period)}] $seconds]
}

# Runs ngspice in the background and prints its progress every 5 s until
# it ends. Returns {failed message}, as catch would.
proc standin::watch_ngspice {folder deck log stop period} {
    set period [spice_number $period]
    set status [file join $folder [file rootname [file tail $deck]].status]
    file delete -force $status
    set start [clock seconds]
    exec sh -c {cd "$1"; ngspice -b "$2" > "$3" 2>&1; echo $? > "$4.part"; mv "$4.part" "$4"} \
        sh $folder $deck $log $status &
    while {![file exists $status]} {
        after 5000
        if {[file exists $log]} {
            set text [read [set channel [open $log r]]][close $channel]
            puts [progress_line $text $stop $period [expr {[clock seconds] - $start}]]
            flush stdout
        }
    }
    set code [string trim [read [set channel [open $status r]]][close $channel]]
    puts [format "ngspice: ended after %d s wall" [expr {[clock seconds] - $start}]]
    if {$code ne "0"} {
        return [list 1 "exit status $code"]
    }
    return [list 0 ""]
}

# Runs the operating point in FOLDER, whose .spiceinit the benches will use,
# once on the copy and once on the kit's cards, and then on the copy again
# with the kit's models on sourcepath, as the project's own .spiceinit has.
proc standin::check_cards {cards folder} {
    set result [dict create]
    foreach set {standin kit} path [list $cards [kit_models]] {
        set log [run_ngspice $folder gate_$set [gate_deck_text $path]]
        dict set result $set [check_gate $log $set]
    }
    set other [file join $folder sourcepath]
    file mkdir $other
    write_spiceinit $other 1
    check_gate [run_ngspice $other gate_standin [gate_deck_text $cards]] standin
    return $result
}

proc standin::prepare_cards {cards folder} {
    set changed [build_cards $cards]
    write_spiceinit $folder
    set currents [check_cards $cards $folder]
    set kit [dict get $currents kit]
    puts [format "stand-in cards in %s: swigate set to 0.0 %d times (lv) and %d times (hv), %d includes made absolute" \
        $cards [dict get $changed sg13g2_moslv_parm.lib] [dict get $changed sg13g2_moshv_parm.lib] [dict get $changed includes]]
    puts [format "gate current at 1.0 V, stand-in cards: nmos %s A, pmos %s A; kit cards: nmos %s A, pmos %s A" \
        [dict get $currents standin nmos] [dict get $currents standin pmos] [dict get $kit nmos] [dict get $kit pmos]]
}

# --------------------------------------------------------------------------
# Running a bench
# --------------------------------------------------------------------------

proc standin::folder_name {corner at sample} {
    set name "[dict get $corner name]_temp_[dict get $corner temp]_vdd_[dict get $corner vdd]"
    dict for {key value} $at {
        if {$key ni {vdd temp}} {
            append name "_${key}_$value"
        }
    }
    if {$sample ne ""} {
        append name "_sample_$sample"
    }
    return $name
}

proc standin::bench_environment {corner folder header netlist sample} {
    global env
    variable root
    set env(ROOT)             $root
    set env(SIGNOFF_DIR)      $folder
    set env(SIGNOFF_HEADER)   $header
    set env(SIGNOFF_NETLIST)  $netlist
    set env(SIGNOFF_CORNER)   [dict get $corner name]
    set env(SIGNOFF_PROCESS)  [dict get $corner process]
    set env(SIGNOFF_VDD)      [dict get $corner vdd]
    set env(SIGNOFF_TEMP)     [dict get $corner temp]
    set env(SIGNOFF_SEED)     [expr {$sample eq "" ? 1 : $sample}]
    dict for {key value} [dict get $corner params] {
        set env(SIGNOFF_[string toupper $key]) $value
    }
}

# Runs COMMAND from the project root; returns its output, and fails on a
# non-zero exit or an ngspice error line in it.
proc standin::run_command {command log} {
    variable root
    set failed [catch {exec sh -c {cd "$1" && eval "$2" > "$3" 2>&1} sh $root $command $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set errors [error_lines $output]
    if {[llength $errors]} {
        error "\"$command\" failed: [lindex $errors 0] (see $log)"
    }
    if {$failed} {
        error "\"$command\" failed: $message (see $log)"
    }
    return $output
}

proc standin::run {bench_name corner_name options} {
    variable root
    variable name_pattern
    global env
    set start [clock seconds]
    if {![regexp "^$name_pattern\$" $bench_name]} {
        error "bench name \"$bench_name\" is not one word"
    }
    set config [file join $root signoff grosc.toml]
    set limits [file join $root signoff grosc.limits.toml]
    set sample [dict get $options sample]
    set at     [at_values [dict get $options at]]

    # bench and corner
    set deck    [dict get $options deck]
    set post    [dict get $options post]
    set command [dict get $options command]
    set cell    [string map {, " "} [dict get $options cell]]
    if {$deck ne "" && $command ne ""} {
        error "give DECK or COMMAND, not both"
    } elseif {$deck ne ""} {
        set bench [dict create name $bench_name kind deck deck $deck post $post cell {}]
    } elseif {$command ne ""} {
        if {$post ne ""} {
            error "POST goes with DECK, not with COMMAND"
        }
        if {![llength $cell]} {
            error "COMMAND needs CELL, the cells that it simulates"
        }
        set bench [dict create name $bench_name kind command command $command post "" cell $cell]
    } elseif {$post ne "" || $cell ne ""} {
        error "POST needs DECK, and CELL needs COMMAND"
    } else {
        set bench [bench_entry $config $bench_name]
    }
    set corner [corner_at [corner_entry $limits $corner_name] $at]
    set library [library $config]
    set cells [expr {[dict get $bench kind] eq "deck" ? [dict get $library cells] : [dict get $bench cell]}]

    # run folder, cards and check
    set kind [dict get $options cards]
    if {$kind ni {standin kit}} {
        error "cards must be standin or kit, not \"$kind\""
    }
    set folder [file join $root build $kind $bench_name [folder_name $corner $at $sample]]
    file delete -force $folder
    file mkdir $folder
    if {$kind eq "kit"} {
        set cards [kit_models]
        set label "kit cards"
        write_spiceinit $folder 1
    } else {
        set cards [file normalize $env(STANDIN_CARDS)]
        set label "stand-in cards"
        prepare_cards $cards $folder
    }
    set spice [spice_options $config]
    set extra [dict get $options options]

    # header and cells
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    set channel [open $header w]
    puts -nonewline $channel [header_text $corner $cards $sample $spice $extra]
    close $channel
    set channel [open $netlist w]
    puts -nonewline $channel [cells_text $bench_name $cells [file join $root [dict get $library schematic]]]
    close $channel
    bench_environment $corner $folder $header $netlist $sample

    # the bench
    set output ""
    if {[dict get $bench kind] eq "deck"} {
        set deck [file join $root [dict get $bench deck]]
        if {![file isfile $deck]} {
            error "deck $deck is missing"
        }
        set channel [open $deck r]
        set deck_text [read $channel]
        close $channel
        set text [run_deck_text $deck_text [file dirname $deck] $header $netlist \
            [dict get $library cells] [header_names $corner]]
        # The deck's log is run.log and the deck run.sp, as the sign-off names them,
        # since a post reads the deck's log.
        append output [run_ngspice $folder run $text [dict get $options progress]]
        if {[dict get $bench post] ne ""} {
            append output [run_command [dict get $bench post] [file join $folder post.log]]
        }
    } else {
        append output [run_command [dict get $bench command] [file join $folder command.log]]
    }

    # every ngspice log that the bench left
    foreach log [glob -nocomplain -directory $folder *.log] {
        set channel [open $log r]
        set errors [error_lines [read $channel]]
        close $channel
        if {[llength $errors]} {
            error "bench $bench_name: [lindex $errors 0] (see $log)"
        }
    }

    # figures
    set figures [figure_lines $output $bench_name $label]
    if {![llength $figures]} {
        error "bench $bench_name printed no figure (see $folder)"
    }
    foreach line $figures {
        puts $line
    }
    set where "[dict get $corner name], [dict get $corner process], [dict get $corner temp] C, vdd [dict get $corner vdd]"
    dict for {key value} [dict get $corner params] {
        append where ", $key $value"
    }
    if {$sample ne ""} {
        append where ", sample $sample"
    }
    set wall "[expr {[clock seconds] - $start}] s wall"
    if {$kind eq "kit"} {
        puts "kit cards ($cards, options [string trim "$spice $extra"]): bench $bench_name at corner $where, schematic, run in $folder, $wall"
    } else {
        puts "stand-in cards (swigate = 0, copy in $cards, options [string trim "$spice $extra"]): bench $bench_name at corner $where, schematic, run in $folder, $wall"
    }
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

proc standin::usage {} {
    error "usage: tclsh tcl/standin.tcl cards FOLDER\n       tclsh tcl/standin.tcl run BENCH CORNER ?-sample N? ?-at k=v,...? ?-deck FILE? ?-post COMMAND? ?-command COMMAND -cell CELLS? ?-cards standin|kit? ?-options SPICE? ?-progress PERIOD?"
}

proc standin::main {argv} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {![info exists env(STANDIN_CARDS)] || $env(STANDIN_CARDS) eq ""} {
        set env(STANDIN_CARDS) [default_cards]
    }
    switch -- [lindex $argv 0] {
        cards {
            if {[llength $argv] != 2} {
                usage
            }
            set folder [file normalize [lindex $argv 1]]
            if {![string match "$standin::root/build/*" $folder]} {
                error "the check's run folder must lie in build/, not in $folder"
            }
            file delete -force $folder
            file mkdir $folder
            prepare_cards [file normalize $env(STANDIN_CARDS)] $folder
        }
        run {
            if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
                usage
            }
            lassign $argv command bench corner
            if {$bench eq ""} {
                error "name a bench: make standin BENCH=NAME CORNER=NAME"
            }
            if {$corner eq ""} {
                error "name a corner: make standin BENCH=NAME CORNER=NAME"
            }
            set options [dict create sample "" at "" deck "" post "" command "" cell "" cards standin options "" progress ""]
            foreach {key value} [lrange $argv 3 end] {
                set key [string range $key 1 end]
                if {![dict exists $options $key]} {
                    usage
                }
                dict set options $key [string trim $value]
            }
            run $bench $corner $options
        }
        default {
            usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {standin::main $argv} message]} {
        puts stderr "standin: $message"
        exit 1
    }
}
