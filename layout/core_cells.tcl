# ==========================================================================
# core_cells.tcl: writes grosc_core from the rings and banks
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build layout]
set cells [file join $out core]
file mkdir $cells
foreach name {rings banks core} {
    source [file join $root layout $name.tcl]
}

# ---------------------------------------------------------------------------
# Reference netlist: grosc_core without the estimated wire loads
# ---------------------------------------------------------------------------
source [file join $root layout reference.tcl]
write_reference $root [file join $out grosc_core_reference.spice] \
    {stage stage_load tapbuf bias cobank cmbank} {}

# ---------------------------------------------------------------------------
# Check configuration for signoff, DRC and LVS of this cell only
# ---------------------------------------------------------------------------
set f [open [file join $cells core_check.toml] w]
puts $f {kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["grosc_core"]
layout = "build/layout/{cell}.gds"
schematic = "build/layout/grosc_core_reference.spice"}
close $f

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
units microns
snap internal
drc off
cd $cells

# Stale views would be read back under the new drawing
foreach view [glob -nocomplain *.mag] {
    file delete $view
}

cellname rename (UNNAMED) grosc_rings
load grosc_rings
if {[catch {rings::draw} message]} {
    puts stderr $::errorInfo
    exit 1
}
foreach line [rings::report_centroids] {puts $line}

foreach bank {cobank cmbank} {
    load $bank -force
    if {[catch {banks::$bank} message]} {
        puts stderr $::errorInfo
        exit 1
    }
}

load grosc_core
if {[catch {core::draw} figures]} {
    puts stderr $::errorInfo
    exit 1
}
foreach bank {cobank cmbank} {
    puts [format "place %-6s at %8.3f %8.3f um" $bank {*}[dict get $figures $bank]]
}
puts [format "TopMetal2 run, DTOP %.1f um, SENSE %.1f um" \
    [dict get $figures dtop_tm2] [dict get $figures sense_tm2]]

# MIM outside the banks
lassign [core::mim_area grosc_rings] devices painted
lassign [core::mim_area grosc_core] added core_painted
puts [format "MIM in grosc_rings: %.0f um2 in cap_cmim cells, %.0f um2 painted" $devices $painted]
puts [format "MIM added at grosc_core level: %.0f um2" [expr {$added + $core_painted}]]

load grosc_core
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area %.2f x %.2f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

writeall force
gds write [file join $out grosc_core.gds]
quit -noprompt
