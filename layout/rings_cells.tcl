# ==========================================================================
# rings_cells.tcl: writes the rings and bias cell, banks left out
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build layout]
file mkdir $out
source [file join $root layout rings.tcl]

units microns
snap internal
drc off
cellname rename (UNNAMED) grosc_rings
load grosc_rings
cd $out

rings::draw
foreach line [rings::report_centroids] {puts $line}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area %.2f x %.2f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

writeall force
gds write grosc_rings.gds
quit -noprompt
