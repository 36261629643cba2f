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
source [file join $root layout reference.tcl]
write_reference $root [file join $out grosc_rings_reference.spice] \
    {stage stage_load tapbuf bias} {xco xcm} \
    ".subckt grosc_rings VDD VSS IBIAS EN SENSE DTOP STAP STAPB DTAP DTAPB RUN"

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
