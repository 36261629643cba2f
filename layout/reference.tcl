# ==========================================================================
# reference.tcl: schematic netlists for the layout checks
# ==========================================================================

# Writes FILE from the built leaf netlists and the ring and grosc_core
# levels, without the estimated wire loads. CELLS are the leaf cells taken,
# DROP the grosc_core instances left out, and HEADER, when given, replaces
# the grosc_core subcircuit line along with its name at .ends.
proc write_reference {root file cells drop {header ""}} {
    set text {}
    foreach cell $cells {
        set f [open [file join $root build netlist $cell.spice]]
        append text [read $f] "\n"
        close $f
    }
    foreach name {ring grosc_core} {
        set f [open [file join $root spice $name.spice]]
        set lines [split [read $f] "\n"]
        close $f

        # continuation lines
        set joined {}
        foreach line $lines {
            if {[string match "+*" $line] && [llength $joined]} {
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            } else {
                lappend joined $line
            }
        }

        foreach line $joined {
            set word [string tolower [lindex $line 0]]
            if {[string match .include* $word]} continue
            if {[string match *cparasitic* $line]} continue
            if {$word in $drop} continue
            if {$header ne "" && $word eq ".subckt" && [lindex $line 1] eq "grosc_core"} {
                set line $header
            }
            if {$header ne "" && $word eq ".ends" && [lindex $line 1] eq "grosc_core"} {
                set line ".ends [lindex $header 1]"
            }
            append text $line "\n"
        }
    }
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}
