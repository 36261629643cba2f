# ==========================================================================
# core.tcl: grosc_core from the rings and the two banks
# ==========================================================================

namespace eval core {

    # ----------------------------------------------------------------------
    # Floorplan constants (um)
    # ----------------------------------------------------------------------
    variable top          grosc_core
    variable bank_space   5.0        ;# rings to cobank, edge to edge
    variable bank_gap     4.0        ;# cobank to cmbank
    variable vss_drop_x   137.4      ;# end of the rings' VSS bus, clear of the gate buses
    variable vss_below    2.5        ;# rail centres under the rings' bottom edge
    variable vdd_below    4.5
    variable pin_below    6.5
    variable vdd_space    2.6        ;# VDD riser beyond the rings' edge
    variable top_x        100.0      ;# SENSE and DTOP risers, either side
    variable tm2_width    2.0
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc core::rect {layer x1 y1 x2 y2} {
    set xa [banks::snap [expr {min($x1, $x2)}]]
    set xb [banks::snap [expr {max($x1, $x2)}]]
    set ya [banks::snap [expr {min($y1, $y2)}]]
    set yb [banks::snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc core::pin {layer x1 y1 x2 y2 net} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

# Bounding box of a cell in its own coordinates
proc core::cell_box {cell} {
    variable top
    load $cell
    box values 0 0 0 0
    select top cell
    set values [box values]
    select clear
    load $top
    box values 0 0 0 0
    return $values
}

# Label box of a port in its own cell
proc core::label_box {cell net} {
    variable top
    load $cell
    box values 0 0 0 0
    findlabel $net
    set values [box values]
    load $top
    box values 0 0 0 0
    return $values
}

proc core::label_centre {cell net} {
    lassign [label_box $cell $net] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc core::place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [banks::snap $x]um [banks::snap $y]um
    select clear
}

# Via stack, metals a to b (1 .. 4), 0.4 um pads
proc core::stack {x y a b} {
    set metals {- metal1 metal2 metal3 metal4}
    set vias   {- via1 via2 via3}
    for {set m $a} {$m <= $b} {incr m} {
        rect [lindex $metals $m] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $a} {$m < $b} {incr m} {
        rect [lindex $vias $m] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Ring node 1 from its Metal5 line at x y up to TopMetal2. TopVia1 and
# TopVia2 are offset along the TopMetal1 pad, not stacked. Returns the y
# of the TopVia2.
proc core::to_top {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    set yv [expr {$y + 2.8}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$yv + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$yv - 0.95}] [expr {$x + 0.95}] [expr {$yv + 0.95}]
    rect metal7 [expr {$x - 1.0}] [expr {$yv - 1.0}] [expr {$x + 1.0}] [expr {$yv + 1.0}]
    return $yv
}

# --------------------------------------------------------------------------
# Whole cell
# --------------------------------------------------------------------------

proc core::draw {} {
    variable bank_space
    variable bank_gap
    variable vss_drop_x
    variable vss_below
    variable vdd_below
    variable pin_below
    variable vdd_space
    variable top_x
    variable tm2_width
    set figures {}

    # placement: cobank beside the DCO side on the rings' bottom line,
    # cmbank beyond it with its TOP bridge at the height of cobank's
    lassign [cell_box grosc_rings] rx1 ry1 rx2 ry2
    lassign [cell_box cobank] cx1 cy1 cx2 cy2
    lassign [cell_box cmbank] mx1 my1 mx2 my2
    set co_top [lindex [label_centre cobank TOP] 1]
    set cm_top [lindex [label_centre cmbank TOP] 1]
    set xco [banks::snap [expr {$rx2 + $bank_space - $cx1}]]
    set yco [banks::snap [expr {$ry1 - $cy1}]]
    set bridge_y [expr {$yco + $co_top}]
    set xcm [banks::snap [expr {$xco + $cx2 + $bank_gap - $mx1}]]
    set ycm [banks::snap [expr {$bridge_y - $cm_top}]]
    place grosc_rings 0 0
    place cobank $xco $yco
    place cmbank $xcm $ycm
    dict set figures cobank [list $xco $yco]
    dict set figures cmbank [list $xcm $ycm]

    # SENSE and DTOP up to TopMetal2, mirrored about the centre line
    set h [expr {$tm2_width / 2.0}]
    set yn [lindex [label_centre grosc_rings DTOP] 1]
    foreach s {-1 1} {
        set x [expr {$s * $top_x}]
        set yv [to_top $x $yn]
        rect metal7 [expr {$x - $h}] [expr {$yv - $h}] [expr {$x + $h}] [expr {$bridge_y + $h}]
    }
    rect metal7 $rx1 [expr {$bridge_y - $h}] [expr {-$top_x + $h}] [expr {$bridge_y + $h}]
    pin metal7 $rx1 [expr {$bridge_y - $h}] [expr {$rx1 + $tm2_width}] [expr {$bridge_y + $h}] SENSE

    # DTOP on to both bridges, the only part without a mirror image
    rect metal7 [expr {$top_x - $h}] [expr {$bridge_y - $h}] [expr {$xcm + $h}] [expr {$bridge_y + $h}]
    dict set figures dtop_tm2 [expr {$xcm - $top_x + $bridge_y - $yn}]
    dict set figures sense_tm2 [expr {-$rx1 - $top_x + $bridge_y - $yn}]

    # supply rails under the rings' bottom edge
    set vss_y  [expr {$ry1 - $vss_below}]
    set vdd_y  [expr {$ry1 - $vdd_below}]
    set pin_y  [expr {$ry1 - $pin_below}]
    set vdd_x  [expr {$rx2 + $vdd_space}]
    set ends {}
    foreach bank {cobank cmbank} x0 [list $xco $xcm] y0 [list $yco $ycm] {
        lassign [label_box $bank VSS] a1 b1 a2 b2
        set xs [expr {$x0 + ($a1 + $a2) / 2.0}]
        set yb [expr {$y0 + $b1}]
        rect metal1 [expr {$xs - 0.3}] [expr {$vss_y - 0.5}] [expr {$xs + 0.3}] [expr {$yb + 0.3}]
        lassign [label_centre $bank VDD] a b
        set xd [expr {$x0 + $a}]
        rect metal1 [expr {$xd - 0.3}] [expr {$yb - 1.2}] [expr {$xd + 0.3}] [expr {$yb + 0.3}]
        stack $xd [expr {$yb - 1.0}] 1 3
        rect metal3 [expr {$xd - 0.2}] [expr {$vdd_y - 0.5}] [expr {$xd + 0.2}] [expr {$yb - 1.0}]
        lappend ends $xs $xd
    }
    lassign [lrange $ends end-1 end] vss_end vdd_end
    rect metal1 [expr {$vss_drop_x - 0.4}] [expr {$vss_y - 0.5}] [expr {$vss_end + 0.3}] [expr {$vss_y + 0.5}]
    rect metal1 [expr {$vss_drop_x - 0.4}] [expr {$vss_y - 0.5}] [expr {$vss_drop_x + 0.4}] -1.0
    rect metal3 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.5}] [expr {$vdd_end + 0.2}] [expr {$vdd_y + 0.5}]

    # rings' VDD from the end of the NWell tie strip down to the rail
    set yt $rings::ntap_low_y
    rect metal1 [expr {$rx2 - 1.0}] [expr {$yt - 0.2}] [expr {$vdd_x + 0.3}] [expr {$yt + 0.2}]
    stack $vdd_x $yt 1 3
    rect metal3 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.5}] [expr {$vdd_x + 0.3}] $yt
    pin metal1 [expr {$vss_drop_x - 0.4}] [expr {$vss_y - 0.5}] [expr {$vss_drop_x + 0.4}] [expr {$vss_y + 0.5}] VSS
    pin metal3 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.5}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.5}] VDD

    # code lines and BOUT straight down to the bottom edge
    foreach bank {cobank cmbank} x0 [list $xco $xcm] y0 [list $yco $ycm] \
        nets {{CO8 CO7 CO6 CO5 CO4 CO3 CO2 CO1 CO0} {BOUT CM6 CM5 CM4 CM3 CM2 CM1 CM0}} {
        foreach net $nets {
            lassign [label_box $bank $net] a1 b1 a2 b2
            set xa [expr {$x0 + $a1}]
            set xb [expr {$x0 + $a2}]
            rect metal2 $xa $pin_y $xb [expr {$y0 + $b2}]
            pin metal2 $xa $pin_y $xb [expr {$pin_y + 0.4}] $net
        }
    }

    # the rings' own ports, labelled where the rings put them
    foreach {net layer} {IBIAS metal3 EN metal4 STAP metal4 STAPB metal4
        DTAP metal4 DTAPB metal4 RUN metal4} {
        lassign [label_centre grosc_rings $net] x y
        pin $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $net
    }
    return $figures
}

# MIM area of a cell and everything under it, in um2
proc core::mim_area {cell} {
    variable top
    set total 0.0
    load $cell
    box values 0 0 0 0
    select top cell
    lassign [box values] x1 y1 x2 y2
    foreach use [instance list children] {
        set def [instance list celldef $use]
        if {![string match cap_cmim* $def]} continue
        load $def
        box values 0 0 0 0
        select top cell
        select area mimcap
        lassign [select bbox] a1 b1 a2 b2
        set total [expr {$total + ($a2 - $a1) * ($b2 - $b1)}]
        load $cell
        box values 0 0 0 0
    }
    load $cell
    select top cell
    unexpand
    box values $x1 $y1 $x2 $y2
    select area mimcap
    lassign [select bbox] a1 b1 a2 b2
    set own [expr {($a2 - $a1) * ($b2 - $b1)}]
    select clear
    load $top
    box values 0 0 0 0
    return [list $total $own]
}
