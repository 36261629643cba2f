# ==========================================================================
# rings_cells.tcl: writes the rings and bias cell, banks left out
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build layout]
set cells [file join $out rings]
file mkdir $cells
source [file join $root layout rings.tcl]

# ---------------------------------------------------------------------------
# Reference netlist: grosc_core without its banks
# ---------------------------------------------------------------------------
# The banks are drawn apart, so their instances and the estimated wire loads
# are dropped and DTOP becomes a port, as SENSE is.
proc reference {root out} {
    set text {}
    foreach cell {stage stage_load tapbuf bias} {
        set f [open [file join $root build netlist $cell.spice]]
        append text [read $f] "\n"
        close $f
    }
    foreach name {ring grosc_core} {
        set f [open [file join $root spice $name.spice]]
        set lines [split [read $f] "\n"]
        close $f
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
            if {$word in {xco xcm}} continue
            if {$word eq ".subckt" && [lindex $line 1] eq "grosc_core"} {
                set line ".subckt grosc_rings VDD VSS IBIAS EN SENSE DTOP STAP STAPB DTAP DTAPB RUN"
            }
            if {$word eq ".ends" && [lindex $line 1] eq "grosc_core"} {set line ".ends grosc_rings"}
            append text $line "\n"
        }
    }
    set f [open [file join $out grosc_rings_reference.spice] w]
    puts -nonewline $f $text
    close $f
}
reference $root $out

# ---------------------------------------------------------------------------
# Check configuration for signoff, DRC and LVS of this cell only
# ---------------------------------------------------------------------------
set f [open [file join $cells rings_check.toml] w]
puts $f {kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["grosc_rings"]
layout = "build/layout/{cell}.gds"
schematic = "build/layout/grosc_rings_reference.spice"}
close $f

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
units microns
snap internal
drc off
cellname rename (UNNAMED) grosc_rings
load grosc_rings
cd $cells

if {[catch {rings::draw} message]} {
    puts stderr $::errorInfo
    exit 1
}
foreach line [rings::report_centroids] {puts $line}
foreach {name y1 y2} $rings::bands {
    puts [format "band %-16s y %7.2f to %7.2f um" $name $y1 $y2]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area %.2f x %.2f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

writeall force
gds write [file join $out grosc_rings.gds]
cd $out
save grosc_rings
quit -noprompt
