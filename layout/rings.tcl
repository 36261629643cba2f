# ==========================================================================
# rings.tcl: SCO and DCO rings and the shared bias, drawn
# ==========================================================================

namespace eval rings {

    # ----------------------------------------------------------------------
    # Floorplan constants (um)
    # ----------------------------------------------------------------------
    variable unit_pitch   10.98      ;# stacked 10 um units, m1 bridge between
    variable nmos_pitch   5.0
    variable pmos_pitch   7.2
    variable tie_extra    2.0        ;# widening of a column gap that holds a tie
    variable tie_gaps     {2.5 6.5 10.5}
    variable columns      11         ;# column indices run -11 .. 11

    variable nmos_bottom  0.0
    variable dn_track0    111.0
    variable track_pitch  0.8
    variable ptap_mid_y   119.3
    variable nsw_y        122.0
    variable nsrc_bar     123.1
    variable drain_bar    125.0
    variable psrc_bar     126.9
    variable psw_y        128.5
    variable up_track0    131.0
    variable ntap_low_y   139.6
    variable pmos_bottom  141.5
    variable nwell_low    126.0
    variable side_start   92.0

    # Columns of each array: index, set, ring stage (load, 2 .. 5) or role
    variable assignment {
        -11 dummy -     11 dummy -
          0 diode -
         -1 SCO load     1 SCO load    -5 SCO load    5 SCO load
         -9 SCO load     9 SCO load    -4 SCO 2       4 SCO 3
         -8 SCO 4        8 SCO 5
         -2 DCO load     2 DCO load    -6 DCO load    6 DCO load
        -10 DCO load    10 DCO load     3 DCO 2      -3 DCO 3
          7 DCO 4       -7 DCO 5
    }

    variable centres      {}         ;# {array set x y} of every unit gate
    variable column_info  {}         ;# dict: array index -> {x set stage}
    variable unit_count   0
    variable offsets      {}
    variable reaches      {}         ;# def -> contact centre from gate centre
    variable reach        0.0        ;# of the device placed last
    variable probes       {}         ;# type/w/l -> contact offset
    variable top          grosc_rings
    variable bands        {}         ;# name, bottom and top y of the upper bands
}

# --------------------------------------------------------------------------
# Painting primitives
# --------------------------------------------------------------------------

proc rings::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc rings::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc rings::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via stack from metal a to metal b (1 .. 5) centred at x y
proc rings::stack {x y a b} {
    set metals {- metal1 metal2 metal3 metal4 metal5}
    set vias   {- via1 via2 via3 via4}
    for {set m $a} {$m <= $b} {incr m} {
        rect [lindex $metals $m] [expr {$x - 0.2}] [expr {$y - 0.2}] \
            [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $a} {$m < $b} {incr m} {
        rect [lindex $vias $m] [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# TopVia1 at x y. Magic draws its 0.42 um cut 0.1 um inside the painted
# area, so a smaller area gives no cut at all in the GDS.
proc rings::topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc rings::pin {layer x y net} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}

# Substrate tie strip: psc core, psd around, metal1 on top
proc rings::ptap {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect psd  [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc  $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc rings::ntap {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect nsd  [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc  $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# Place one kit MOS centred at cx cy; rotate 90 puts the gate length along y.
proc rings::mos {type name w l cx cy rotate args} {
    variable unit_count
    variable offsets
    variable reaches
    variable reach
    variable top
    incr unit_count
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 {*}$args
    select cell $name
    set def [instance list celldef $name]

    # Gate centre against the bounding box centre, which differ where a
    # device has its gate contact on one side only.
    if {![dict exists $offsets $def]} {
        load $def
        select top cell
        lassign [box values] x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        select area $type
        lassign [select bbox] g1 h1 g2 h2
        dict set offsets $def [list [expr {($g1 + $g2 - $x1 - $x2) / 2.0}] \
            [expr {($h1 + $h2 - $y1 - $y2) / 2.0}]]
        select area [string index $type 0]diffc
        lassign [select bbox] c1 d1 c2 d2
        dict set reaches $def [expr {($c2 - $c1) / 2.0 - 0.08}]
        load $top
        select cell $name
    }
    lassign [dict get $offsets $def] dx dy
    set reach [dict get $reaches $def]
    if {$rotate} {
        rotate 90
        lassign [list [expr {-$dy}] $dx] dx dy
    }
    lassign [box values] x1 y1 x2 y2
    set bw [expr {$x2 - $x1}]
    set bh [expr {$y2 - $y1}]
    move to [expr {$cx - $dx - $bw / 2.0}] [expr {$cy - $dy - $bh / 2.0}]
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
}

# A series stack of n units along y, bottom diffusion edge at y0. Returns
# the y of every node's contact strip centre, bottom (0) to top (n).
proc rings::column {prefix type w n cx y0 tag} {
    variable unit_pitch
    variable centres
    set nodes {}
    set half [expr {$w / 2.0}]
    for {set k 0} {$k < $n} {incr k} {
        set ybot [expr {$y0 + $k * $unit_pitch}]
        set cy [expr {$ybot + 5.34}]
        lappend centres [list {*}$tag {*}[mos $type ${prefix}_$k $w 10 $cx $cy 1]]
        if {$k == 0} {lappend nodes [expr {$ybot + 0.15}]}
        if {$k > 0} {
            # m1 bridge from the unit below
            rect metal1 [expr {$cx - $half + 0.07}] [expr {$ybot - 0.4}] \
                [expr {$cx + $half - 0.07}] [expr {$ybot + 0.4}]
            lappend nodes $ybot
        }
    }
    lappend nodes [expr {$y0 + ($n - 1) * $unit_pitch + 10.53}]

    # gate strips along both sides
    set top [expr {$y0 + ($n - 1) * $unit_pitch + 10.68}]
    foreach side {-1 1} {
        set xa [expr {$cx + $side * ($half + 0.075)}]
        set xb [expr {$cx + $side * ($half + 0.365)}]
        rect metal2 $xa [expr {$y0 + 0.45}] $xb [expr {$top - 0.45}]
    }
    return $nodes
}

# --------------------------------------------------------------------------
# Common-centroid arrays
# --------------------------------------------------------------------------

proc rings::column_x {array i} {
    variable nmos_pitch
    variable pmos_pitch
    variable tie_extra
    variable tie_gaps
    set a [expr {abs($i)}]
    set sign [expr {$i < 0 ? -1 : 1}]
    if {$array eq "pmos"} {return [expr {$sign * $a * $pmos_pitch}]}
    set extra 0
    foreach g $tie_gaps {if {$g < $a} {incr extra}}
    return [expr {$sign * ($a * $nmos_pitch + $extra * $tie_extra)}]
}

# Centre of the substrate tie in column gap i (a half-integer index)
proc rings::tie_x {i} {
    set a [expr {abs($i)}]
    set inner [column_x nmos [expr {int(floor($a))}]]
    set outer [column_x nmos [expr {int(ceil($a))}]]
    set x [expr {($inner + $outer) / 2.0}]
    return [expr {$i < 0 ? -$x : $x}]
}

proc rings::name_of {prefix i} {
    return [string map {- m} ${prefix}$i]
}

proc rings::stage_slot {stage} {
    if {$stage eq "load"} {return 0}
    return [expr {$stage - 1}]
}

# Track index of a ring node pair, SCO and DCO alternating
proc rings::track_y {base set stage} {
    variable track_pitch
    set k [expr {2 * [stage_slot $stage] + ($set eq "DCO")}]
    return [expr {$base + $k * $track_pitch}]
}

proc rings::side_of {set} {
    return [expr {$set eq "SCO" ? -1 : 1}]
}

# A loaded-stage column's node YN lifted to its ring's Metal3 strap, OFFSET above
proc rings::load_drop {cx yn offset} {
    stack $cx $yn 1 2
    vwire metal2 $cx $yn [expr {$yn + $offset}] 0.3
    stack $cx [expr {$yn + $offset}] 2 3
}

# Straps joining the COUNT intermediate nodes of each ring's loaded-stage columns
proc rings::load_straps {load_x strap_offset y0 count} {
    variable unit_pitch
    foreach set {SCO DCO} {
        set xs [lsort -real [dict get $load_x $set]]
        set offset [dict get $strap_offset $set]
        for {set k 1} {$k <= $count} {incr k} {
            hwire metal3 [lindex $xs 0] [lindex $xs end] [expr {$y0 + $k * $unit_pitch + $offset}] 0.34
        }
    }
}

proc rings::gate_buses {gate_bus xedge} {
    foreach {set yb} $gate_bus {
        hwire metal3 [expr {-$xedge}] $xedge $yb 0.4
    }
}

proc rings::nmos_array {} {
    variable assignment
    variable nmos_bottom
    variable dn_track0
    variable columns
    variable column_info
    variable unit_pitch

    set y0 $nmos_bottom
    set xedge [expr {[column_x nmos $columns] + 4.0}]
    set gate_bus {SCO -3.0 DCO -4.0 diode -5.0}
    set strap_offset {SCO 0.8 DCO 1.6}

    # supply bus and substrate ties
    rect metal1 [expr {-$xedge - 0.3}] -1.8 [expr {$xedge + 0.3}] -0.8
    ptap [expr {-$xedge}] -1.45 $xedge -1.15
    set ties [list [expr {-$xedge}] $xedge]
    variable tie_gaps
    foreach g $tie_gaps {
        lappend ties [tie_x $g] [tie_x -$g]
    }
    set column_top [expr {$y0 + 9 * $unit_pitch + 10.68}]
    foreach x $ties {
        ptap [expr {$x - 0.15}] -1.45 [expr {$x + 0.15}] [expr {$column_top - 0.2}]
    }

    # columns
    set load_x {SCO {} DCO {}}
    foreach {i set stage} $assignment {
        set cx [column_x nmos $i]
        dict set column_info nmos $i [list $cx $set $stage]
        set nodes [column [name_of xn $i] nmos 3.8 10 $cx $y0 [list nmos $set]]
        set ytop [lindex $nodes end]
        set strips [list [expr {$cx - 2.12}] [expr {$cx + 2.12}]]

        # source to VSS
        rect metal1 [expr {$cx - 1.83}] -0.9 [expr {$cx + 1.83}] 0.3

        switch $set {
            dummy {
                vwire metal1 $cx -0.9 [expr {$ytop + 0.15}] 0.6
                foreach xs $strips {
                    vwire metal2 $xs -1.3 [expr {$y0 + 0.6}] 0.29
                    stack $xs -1.3 1 2
                }
            }
            diode {
                stack $cx $ytop 1 2
                rect metal2 [expr {$cx - 2.265}] [expr {$ytop - 0.6}] \
                    [expr {$cx + 2.265}] [expr {$ytop + 0.15}]
                set yb [dict get $gate_bus diode]
                foreach xs $strips {
                    vwire metal2 $xs $yb [expr {$y0 + 0.6}] 0.29
                    stack $xs $yb 2 3
                }
            }
            default {
                set yb [dict get $gate_bus $set]
                foreach xs $strips {
                    vwire metal2 $xs $yb [expr {$y0 + 0.6}] 0.29
                    stack $xs $yb 2 3
                }
                set yt [track_y $dn_track0 $set $stage]
                stack $cx $ytop 1 2
                vwire metal2 $cx $ytop $yt 0.3
                stack $cx $yt 2 3
                if {$stage eq "load"} {
                    dict lappend load_x $set $cx
                    for {set k 1} {$k < 10} {incr k} {
                        load_drop $cx [lindex $nodes $k] [dict get $strap_offset $set]
                    }
                }
            }
        }
    }

    load_straps $load_x $strap_offset $y0 9
    gate_buses $gate_bus $xedge
    return $xedge
}

proc rings::pmos_array {} {
    variable assignment
    variable pmos_bottom
    variable up_track0
    variable columns
    variable column_info
    variable unit_pitch
    variable ntap_low_y

    set y0 $pmos_bottom
    set xedge [expr {[column_x pmos $columns] + 5.0}]
    set gate_bus {SCO 166.5 DCO 167.5 diode 168.5}
    set strap_offset {SCO 0.8 DCO 1.6}
    set ytopc [expr {$y0 + $unit_pitch + 10.68}]
    set vdd_y [expr {$ytopc + 1.6}]

    # well ties and the VDD bus
    ntap [expr {-$xedge}] [expr {$vdd_y - 0.15}] $xedge [expr {$vdd_y + 0.15}]
    rect metal1 [expr {-$xedge - 0.3}] [expr {$vdd_y - 0.5}] [expr {$xedge + 0.3}] [expr {$vdd_y + 0.5}]
    ntap [expr {-$xedge}] [expr {$ntap_low_y - 0.15}] $xedge [expr {$ntap_low_y + 0.15}]
    foreach x [list [expr {-$xedge}] $xedge] {
        ntap [expr {$x - 0.15}] [expr {$ntap_low_y - 0.15}] [expr {$x + 0.15}] [expr {$vdd_y + 0.15}]
    }

    set load_x {SCO {} DCO {}}
    foreach {i set stage} $assignment {
        set cx [column_x pmos $i]
        set w [expr {$set eq "diode" ? 2.0 : 6.0}]
        set half [expr {$w / 2.0}]
        dict set column_info pmos $i [list $cx $set $stage]
        set nodes [column [name_of xp $i] pmos $w 2 $cx $y0 [list pmos $set]]
        set ybot [lindex $nodes 0]
        set ytop [lindex $nodes end]
        set strips [list [expr {$cx - $half - 0.22}] [expr {$cx + $half + 0.22}]]

        # source to VDD
        rect metal1 [expr {$cx - $half + 0.07}] [expr {$ytop - 0.15}] \
            [expr {$cx + $half - 0.07}] [expr {$vdd_y + 0.2}]

        switch $set {
            dummy {
                vwire metal1 $cx [expr {$ybot - 0.15}] $vdd_y 0.6
                foreach xs $strips {
                    vwire metal2 $xs [expr {$ytopc - 0.6}] $vdd_y 0.29
                    stack $xs $vdd_y 1 2
                }
            }
            diode {
                stack $cx $ybot 1 2
                rect metal2 [expr {$cx - $half - 0.365}] [expr {$ybot - 0.15}] \
                    [expr {$cx + $half + 0.365}] [expr {$ybot + 0.6}]
                set yb [dict get $gate_bus diode]
                foreach xs $strips {
                    vwire metal2 $xs [expr {$ytopc - 0.6}] $yb 0.29
                    stack $xs $yb 2 3
                }
            }
            default {
                set yb [dict get $gate_bus $set]
                foreach xs $strips {
                    vwire metal2 $xs [expr {$ytopc - 0.6}] $yb 0.29
                    stack $xs $yb 2 3
                }
                set yt [track_y $up_track0 $set $stage]
                stack $cx $ybot 1 2
                vwire metal2 $cx $yt $ybot 0.3
                stack $cx $yt 2 3
                if {$stage eq "load"} {
                    dict lappend load_x $set $cx
                    load_drop $cx [lindex $nodes 1] [dict get $strap_offset $set]
                }
            }
        }
    }

    load_straps $load_x $strap_offset $y0 1
    gate_buses $gate_bus $xedge
    return $xedge
}

# --------------------------------------------------------------------------
# Centroids
# --------------------------------------------------------------------------

proc rings::centroid {array set} {
    variable centres
    set n 0
    set sx 0.0
    set sy 0.0
    foreach c $centres {
        lassign $c a s x y
        if {$a ne $array || $s ne $set} continue
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    if {$n == 0} {error "no units in $array $set"}
    return [list [expr {$sx / $n}] [expr {$sy / $n}] $n]
}

proc rings::report_centroids {} {
    set lines {}
    foreach array {nmos pmos} {
        foreach set {SCO DCO diode} {
            set c($set) [centroid $array $set]
        }
        foreach {a b} {SCO DCO SCO diode DCO diode} {
            lassign $c($a) xa ya na
            lassign $c($b) xb yb nb
            lappend lines [format "centroid %-4s %-5s - %-5s  dx %8.4f um  dy %8.4f um  (units %d, %d)" \
                $array $a $b [expr {$xa - $xb}] [expr {$ya - $yb}] $na $nb]
        }
    }
    return $lines
}

# --------------------------------------------------------------------------
# Stage switches and ring nodes, mirrored about x = 0
# --------------------------------------------------------------------------

proc rings::node_y {node} {
    return [expr {121.6 + 1.4 * $node}]
}

# One stage's switches: n parallel 1/1 um devices per side, sources on the
# inner side, drains joined in the middle. Returns {inner_x out_x in_x}.
proc rings::slice {set stage offset n} {
    variable nsw_y
    variable psw_y
    variable nsrc_bar
    variable psrc_bar
    variable drain_bar
    set s [side_of $set]
    set tag [string tolower $set]_[stage_slot $stage]
    set inner [expr {$s * ($offset + 0.8)}]
    set uxs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend uxs [expr {$s * ($offset + 2.1 + 3.2 * $i)}]
    }
    set last [lindex $uxs end]
    set xin [expr {$last + $s * 1.9}]

    # Sources leave inward and drains outward, clear of the gate contacts.
    for {set i 0} {$i < $n} {incr i} {
        set ux [lindex $uxs $i]
        set xs [expr {$ux - $s * 1.15}]
        set xd [expr {$ux + $s * 1.15}]
        mos nmos xsn_${tag}_$i 1 1 $ux $nsw_y 0
        mos pmos xsp_${tag}_$i 1 1 $ux $psw_y 0
        foreach y [list $nsw_y $psw_y] {
            hwire metal1 [expr {$ux - $s * 0.6}] [expr {$xs - $s * 0.2}] $y 0.4
            hwire metal1 [expr {$ux + $s * 0.6}] [expr {$xd + $s * 0.15}] $y 0.3
            stack $xs $y 1 2
        }
        vwire metal2 $xs $nsw_y [expr {$nsrc_bar + 0.15}] 0.3
        vwire metal2 $xs [expr {$psrc_bar - 0.15}] $psw_y 0.3
        vwire metal1 $xd $nsw_y $psw_y 0.3
    }

    # source bars, drain bar, gate bars
    set first [lindex $uxs 0]
    set xs_last [expr {$last - $s * 1.15}]
    set bar_a [expr {$inner - $s * 0.15}]
    set bar_b [expr {$xs_last + $s * 0.15}]
    hwire metal2 $bar_a $bar_b [expr {$nsrc_bar + 0.15}] 0.3
    hwire metal2 $bar_a $bar_b [expr {$psrc_bar - 0.15}] 0.3
    set yd [expr {$drain_bar + 0.15}]
    hwire metal1 $inner [expr {$last + $s * 1.3}] $yd 0.3
    set yng [expr {$nsw_y - 0.72}]
    set ypg [expr {$psw_y + 0.72}]
    hwire metal2 [expr {$first - $s * 0.39}] $xin $yng 0.29
    hwire metal2 [expr {$first - $s * 0.39}] $xin $ypg 0.29

    # output and input on metal4
    stack $inner $yd 1 4
    stack $xin $yng 2 4
    stack $xin $ypg 2 4
    vwire metal4 $xin [expr {$yng - 0.2}] [expr {$ypg + 0.2}] 0.4
    return [list $inner $xin]
}

proc rings::ring_side {set} {
    variable side_start
    variable column_info
    variable dn_track0
    variable up_track0
    variable nsrc_bar
    variable psrc_bar
    variable drain_bar
    set s [side_of $set]
    set offset $side_start
    set ends {}
    set names {load 2 3 4 5}
    foreach stage $names {
        set n [expr {$stage eq "load" ? 6 : 1}]
        lassign [slice $set $stage $offset $n] inner xin
        dict set ends $stage [list $inner $xin]
        set offset [expr {$offset + 2.1 + 3.2 * ($n - 1) + 2.5 + 1.0}]

        # tracks from the array columns to the slice sources
        foreach array {nmos pmos} base [list $dn_track0 $up_track0] \
            bar [list [expr {$nsrc_bar + 0.15}] [expr {$psrc_bar - 0.15}]] {
            set xs [list $inner]
            dict for {i info} [dict get $column_info $array] {
                lassign $info cx cset cstage
                if {$cset eq $set && $cstage eq $stage} {lappend xs $cx}
            }
            set xs [lsort -real $xs]
            set yt [track_y $base $set $stage]
            hwire metal3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $yt 0.34
            stack $inner $yt 2 3
            vwire metal2 $inner $yt $bar 0.3
        }
    }

    # ring nodes on metal5: stage output to the next stage's input
    set order {load 2 3 4 5 load}
    for {set k 0} {$k < 5} {incr k} {
        set node [expr {$k + 1}]
        set from [lindex [dict get $ends [lindex $order $k]] 0]
        set to   [lindex [dict get $ends [lindex $order [expr {$k + 1}]]] 1]
        set yn [node_y $node]
        vwire metal4 $from [expr {$drain_bar + 0.15}] $yn 0.4
        stack $from $yn 4 5
        stack $to $yn 4 5
        hwire metal5 $from $to $yn 0.4
        dict set ends node$node [list $from $to $yn]
    }
    return $ends
}

# --------------------------------------------------------------------------
# Reset devices and dummy loads
# --------------------------------------------------------------------------

# Node, type, size and gate of each reset device, as in the ring netlist
proc rings::reset_list {} {
    return {
        1 pmos 0.5  0.5  RUN
        2 nmos 0.15 0.13 RUNB
        3 pmos 0.15 0.13 RUN
        4 nmos 0.15 0.13 RUNB
        5 pmos 0.15 0.13 RUN
    }
}

proc rings::resets {set x0} {
    variable nsw_y
    variable psw_y
    variable ptap_mid_y
    variable ntap_low_y
    set s [side_of $set]
    set tag [string tolower $set]
    set bus {RUN 131.6 RUNB 117.9}
    set xs {}
    set k 0
    foreach {node type w l gate} [reset_list] {
        set ux [expr {$s * ($x0 + 3.0 * $k)}]
        set y [expr {$type eq "pmos" ? $psw_y : $nsw_y}]
        set c [expr {$l == 0.5 ? 0.44 : 0.285}]
        # The kit's gate contact on a minimum device fails M1.b against the
        # source and drain contacts, so the gate leaves on poly instead.
        mos $type xr_${tag}_$node $w $l $ux $y 0 topc 0 botc 0
        set dir [expr {$type eq "pmos" ? 1 : -1}]
        set edge [expr {$y + $dir * $w / 2.0}]
        set pad [expr {$edge + $dir * 0.6}]
        rect poly [expr {$ux - $l / 2.0}] $edge [expr {$ux + $l / 2.0}] $pad
        rect poly [expr {$ux - 0.18}] [expr {$pad - 0.18}] [expr {$ux + 0.18}] [expr {$pad + 0.18}]
        rect metal1 [expr {$ux - 0.18}] [expr {$pad - 0.18}] [expr {$ux + 0.18}] [expr {$pad + 0.18}]
        rect pc [expr {$ux - 0.1}] [expr {$pad - 0.1}] [expr {$ux + 0.1}] [expr {$pad + 0.1}]
        stack $ux $pad 1 2

        # supply on the outer side, node on the inner side
        set h [expr {$w < 0.3 ? 0.32 : $w - 0.14}]
        set xsup [expr {$ux + $s * ($c + 0.5)}]
        hwire metal1 [expr {$ux + $s * $c}] [expr {$xsup + $s * 0.15}] $y $h
        set ysup [expr {$type eq "pmos" ? $ntap_low_y : $ptap_mid_y}]
        vwire metal1 $xsup $y $ysup 0.3
        set xnode [expr {$ux - $s * ($c + 0.6)}]
        hwire metal1 [expr {$ux - $s * $c}] $xnode $y $h
        stack $xnode $y 1 4
        set yn [node_y $node]
        vwire metal4 $xnode $y $yn 0.4
        stack $xnode $yn 4 5

        # gate to its bus on metal3
        set yb [dict get $bus $gate]
        vwire metal2 $ux $pad $yb 0.3
        stack $ux $yb 2 3
        lappend xs $ux
        dict set ends node$node $xnode
        incr k
    }
    foreach {gate yb} $bus {
        hwire metal3 [expr {[lindex $xs 0] - 0.5 * $s}] [expr {[lindex $xs end] + 3.0 * $s}] $yb 0.4
    }
    return $ends
}

# 1 pF loads on nodes 2 to 5, bottom plates to the VSS tie column at x0
proc rings::dummies {set x0} {
    set s [side_of $set]
    set tag [string tolower $set]
    set half 13.485
    set cx [expr {$s * ($x0 + 1.0 + $half)}]
    set ends {}
    foreach k {0 1 2 3} node {5 4 3 2} {
        set cy [expr {14.0 + 28.0 * $k}]
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim xc_${tag}_$node w 25.767 l 25.767
        select cell xc_${tag}_$node
        lassign [box values] x1 y1 x2 y2
        move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
        select clear

        # bottom plate to the tie column
        hwire metal5 [expr {$s * $x0}] [expr {$cx - $s * $half}] $cy 2.0
        foreach dy {-0.8 0 0.8} {stack [expr {$s * $x0}] [expr {$cy + $dy}] 1 5}

        # top plate up to its node on TopMetal1
        set xt [expr {$cx + $s * ($half + 2.5 + 3.5 * (3 - $k))}]
        set yn [node_y $node]
        hwire metal6 [expr {$cx + $s * ($half - 1.5)}] [expr {$xt + $s * 0.9}] $cy 2.0
        vwire metal6 $xt [expr {$cy - 1.0}] [expr {$yn + 0.9}] 1.8
        rect metal5 [expr {$xt - 0.5}] [expr {$yn - 0.45}] [expr {$xt + 0.5}] [expr {$yn + 0.45}]
        topvia $xt $yn
        dict set ends node$node $xt
    }
    return $ends
}

# --------------------------------------------------------------------------
# Device blocks: rows of devices, one Metal3 track per net and channel
# --------------------------------------------------------------------------

# Via from metal a to a+1 at x y. Each metal is a 0.26 um wire end, drawn
# along y where its letter in dirs is v and along x where it is h.
proc rings::cut {a x y dirs} {
    set metals {- metal1 metal2 metal3 metal4 metal5}
    set vias   {- via1 via2 via3 via4}
    foreach m [list $a [expr {$a + 1}]] dir [split $dirs {}] {
        if {$dir eq "v"} {
            rect [lindex $metals $m] [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        } else {
            rect [lindex $metals $m] [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        }
    }
    rect [lindex $vias $a] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Contact offset of a device size, found by drawing it once aside
proc rings::reach_of {type w l} {
    variable reach
    variable probes
    set key $type/$w/$l
    if {![dict exists $probes $key]} {
        mos $type probe $w $l -500 -500 0 topc 0 botc 0
        select cell probe
        delete
        select clear
        dict set probes $key $reach
    }
    return [dict get $probes $key]
}

# One device of a row at u (x = s * u), its gate edge on the row line
# yedge: NMOS above the line with the gate pad below, PMOS the other way.
# Returns {x_left x_right y_contact x_gate y_pad}, left and right along u.
proc rings::row_device {type name w l s u yedge} {
    variable reach
    set dir [expr {$type eq "nmos" ? 1 : -1}]
    set cy [expr {$yedge + $dir * $w / 2.0}]
    lassign [mos $type $name $w $l [expr {$s * $u}] $cy 0 topc 0 botc 0] gx gy
    set c $reach
    set pad [expr {$yedge - $dir * 0.6}]
    set stub [expr {min($l, 0.36) / 2.0}]
    rect poly [expr {$gx - $stub}] $yedge [expr {$gx + $stub}] $pad
    rect poly [expr {$gx - 0.18}] [expr {$pad - 0.18}] [expr {$gx + 0.18}] [expr {$pad + 0.18}]
    rect metal1 [expr {$gx - 0.18}] [expr {$pad - 0.18}] [expr {$gx + 0.18}] [expr {$pad + 0.18}]
    rect pc [expr {$gx - 0.1}] [expr {$pad - 0.1}] [expr {$gx + 0.1}] [expr {$pad + 0.1}]
    cut 1 $gx $pad vv
    set xl [expr {$gx - $s * $c}]
    set xr [expr {$gx + $s * $c}]
    foreach x [list $xl $xr] {
        rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.2}] [expr {$x + 0.13}] [expr {$gy + 0.2}]
        cut 1 $x $gy vv
    }
    return [list $xl $xr $gy $gx $pad]
}

# Draw a block of rows from y0 upward on side s, devices packed outward
# from u0. rows: {type {name w l d g s} ...} ...; fixed: net -> list of u
# where its Metal4 joiner must stand; free joiners go at ujoin, stepping
# by step along u. Returns net -> {u {y ...}} for every joiner, plus the
# key top with the block's top edge.
proc rings::block {tag s u0 y0 rows fixed ujoin step} {
    variable reach
    set pitch 0.66
    set y $y0
    set places {}
    set channel_of {}
    set strips {}
    set umax $u0
    set k 0
    set jumpers [block_jumpers $rows $fixed]

    # rows and their channels
    foreach {type devices} $rows {
        set wmax 0.0
        foreach dev $devices {set wmax [expr {max($wmax, [lindex $dev 1])}]}
        set gnets {}
        set snets {}
        foreach dev $devices {
            lassign $dev name w l d g so
            if {$g ni $gnets} {lappend gnets $g}
            foreach n [list $d $so] {
                if {$n ni $snets && $n ni $jumpers} {lappend snets $n}
            }
        }
        if {$type eq "nmos"} {
            set ystrip [expr {$y + 0.5}]
            lappend strips [list ptap $ystrip]
            set ya [expr {$ystrip + 1.2}]
            set yedge [expr {$ya + $pitch * ([llength $gnets] - 1) + 1.3}]
            set yb [expr {$yedge + $wmax + 0.8}]
            set gtracks {}
            set i 0
            foreach n [lreverse $gnets] {dict set gtracks $n [expr {$ya + $pitch * $i}]; incr i}
            set stracks {}
            set i 0
            foreach n $snets {dict set stracks $n [expr {$yb + $pitch * $i}]; incr i}
            set y [expr {$yb + $pitch * ([llength $snets] - 1) + 0.6}]
        } else {
            set yc [expr {$y + 0.6}]
            set stracks {}
            set i 0
            foreach n [lreverse $snets] {dict set stracks $n [expr {$yc + $pitch * $i}]; incr i}
            set yedge [expr {$yc + $pitch * ([llength $snets] - 1) + 0.8 + $wmax}]
            set yd [expr {$yedge + 1.3}]
            set gtracks {}
            set i 0
            foreach n $gnets {dict set gtracks $n [expr {$yd + $pitch * $i}]; incr i}
            set ystrip [expr {$yd + $pitch * ([llength $gnets] - 1) + 1.2}]
            lappend strips [list ntap $ystrip [expr {$yedge - $wmax - 0.5}]]
            set y [expr {$ystrip + 0.5}]
        }

        # devices
        set u [expr {$u0 + 0.5}]
        set open {}
        foreach dev $devices {
            lassign $dev name w l d g so
            set name x${tag}_$name
            set c [reach_of $type $w $l]
            lassign [row_device $type $name $w $l $s [expr {$u + 1.0 + $c}] $yedge] \
                xl xr yc xg ypad
            set u [expr {$s * $xr}]
            foreach net [list $d $so] x [list $xl $xr] {
                if {$net in $jumpers} {
                    if {[dict exists $open $net]} {
                        hwire metal2 [dict get $open $net] $x $yc 0.26
                    }
                    dict set open $net $x
                } else {
                    lappend places [list $net $x $yc [dict get $stracks $net] $k]
                }
            }
            lappend places [list $g $xg $ypad [dict get $gtracks $g] $k]
        }
        set umax [expr {max($umax, $u + 0.5)}]
        foreach n [dict keys $gtracks] {dict lappend channel_of $n [list $k g [dict get $gtracks $n]]}
        foreach n [dict keys $stracks] {dict lappend channel_of $n [list $k s [dict get $stracks $n]]}
        incr k
    }
    if {$step > 0 && $umax > $ujoin - 0.5} {error "block $tag: devices reach u = $umax"}
    if {$step < 0 && $umax > $ujoin + $step * [dict size $channel_of]} {
        error "block $tag: devices reach u = $umax"
    }
    return [block_wire $s $u0 $umax $y $places $channel_of $strips $fixed $ujoin $step]
}

# Nets that join only the facing contacts of two neighbours of equal width
# in one row, which take a Metal2 strap in place of a track
proc rings::block_jumpers {rows fixed} {
    set count {}
    foreach {type devices} $rows {
        foreach dev $devices {
            lassign $dev name w l d g so
            dict incr count $g 100
            dict incr count $d
            dict incr count $so
        }
    }
    set jumpers {}
    foreach {type devices} $rows {
        for {set i 0} {$i < [llength $devices] - 1} {incr i} {
            lassign [lindex $devices $i] name w l d g so
            lassign [lindex $devices [expr {$i + 1}]] name2 w2 l2 d2 g2 so2
            if {$so eq $d2 && $w == $w2 && [dict get $count $so] == 2 && ![dict exists $fixed $so]
                && $so ni {VDD VSS}} {
                lappend jumpers $so
            }
        }
    }
    return $jumpers
}

proc rings::block_wire {s u0 umax ytop places channel_of strips fixed ujoin step} {
    set supply {VSS ptap VDD ntap}

    # joiners: fixed ones, then one for every net on several channels or a supply
    set joiners {}
    dict for {net list} $fixed {dict set joiners $net $list}
    set i 0
    foreach net [lsort [dict keys $channel_of]] {
        if {[dict exists $joiners $net]} continue
        if {[llength [dict get $channel_of $net]] > 1 || [dict exists $supply $net]} {
            dict set joiners $net [list [expr {$ujoin + $step * $i}]]
            incr i
        }
    }
    set us [list [expr {$u0 - 0.5}] [expr {$umax + 0.5}]]
    dict for {net list} $joiners {lappend us {*}$list}
    set ulo [expr {[tcl::mathfunc::min {*}$us] - 0.6}]
    set uhi [expr {[tcl::mathfunc::max {*}$us] + 0.6}]

    # terminal drops
    foreach p $places {
        lassign $p net x y yt
        vwire metal2 $x $y $yt 0.26
        cut 2 $x $yt vh
    }

    # tracks
    dict for {net list} $channel_of {
        foreach entry $list {
            lassign $entry k kind yt
            set xs {}
            foreach p $places {
                lassign $p n x y ty
                if {$n eq $net && $ty == $yt} {lappend xs $x}
            }
            if {[dict exists $joiners $net]} {
                foreach u [dict get $joiners $net] {lappend xs [expr {$s * $u}]}
            }
            hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $yt 0.26
        }
    }

    # supply strips and wells
    foreach strip $strips {
        lassign $strip kind ys ywell
        if {$kind eq "ptap"} {
            ptap [expr {$s * $ulo}] [expr {$ys - 0.15}] [expr {$s * $uhi}] [expr {$ys + 0.15}]
        } else {
            ntap [expr {$s * $ulo}] [expr {$ys - 0.15}] [expr {$s * $uhi}] [expr {$ys + 0.15}]
            rect nwell [expr {$s * ($ulo - 0.6)}] $ywell [expr {$s * ($uhi + 0.6)}] [expr {$ys + 0.8}]
        }
    }

    # joiners
    set result [dict create top $ytop]
    dict for {net list} $joiners {
        set ys {}
        if {[dict exists $channel_of $net]} {
            foreach entry [dict get $channel_of $net] {lappend ys [lindex $entry 2]}
        }
        set taps {}
        if {[dict exists $supply $net]} {
            foreach strip $strips {
                if {[lindex $strip 0] eq [dict get $supply $net]} {lappend taps [lindex $strip 1]}
            }
        }
        foreach u $list {
            set x [expr {$s * $u}]
            set all [concat $ys $taps]
            if {[llength $all] > 1} {
                vwire metal4 $x [expr {[tcl::mathfunc::min {*}$all] - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$all] + 0.2}] 0.3
            }
            foreach yt $ys {cut 3 $x $yt hv}
            foreach yt $taps {stack $x $yt 1 4}
            dict lappend result $net [list $u $ys]
        }
    }
    return $result
}
# --------------------------------------------------------------------------
# Tap buffers, mirrored above the PMOS array
# --------------------------------------------------------------------------

# Lines along the centre side of each tap buffer, as u of their Metal4
# verticals: each ring's NB and PB, and the shared RUN, RUNB and supplies
proc rings::line_u {net} {
    return [dict get {VSS 85.5 VDD 86.2 NB 87.0 PB 88.5 RUN 89.5 RUNB 90.5} $net]
}

proc rings::tapbuf {set y0 uin} {
    set s [side_of $set]
    set tag [string tolower $set]
    set rows {
        nmos {
            {mn12 1    1    mid1 IN   tn1}
            {mn11 0.38 10   tn1  NB   VSS}
            {mn21 0.38 10   VSS  NB   tn2}
            {mn22 1    1    tn2  mid1 mid2}
            {mn5  0.15 0.13 mid2 RUNB VSS}
            {mn31 1.5  10   VSS  NB   tn3}
            {mn32 0.5  0.5  tn3  mid2 OUTB}
            {mn41 1.5  10   VSS  NB   tn4}
            {mn42 0.5  0.5  tn4  OUTB OUT}
            {mn6  0.15 0.13 OUT  RUNB VSS}
        }
        pmos {
            {mp12 1    1    mid1 IN   tp1}
            {mp11 0.6  10   tp1  PB   VDD}
            {mp21 0.6  10   VDD  PB   tp2}
            {mp22 1    1    tp2  mid1 mid2}
            {mp5  0.15 0.13 mid1 RUN  VDD}
            {mp31 6    10   VDD  PB   tp3}
            {mp32 0.5  0.5  tp3  mid2 OUTB}
            {mp41 6    10   VDD  PB   tp4}
            {mp42 0.5  0.5  tp4  OUTB OUT}
            {mp6  0.15 0.13 OUTB RUN  VDD}
        }
    }
    set fixed {}
    foreach net {VSS VDD NB PB RUN RUNB} {dict set fixed $net [list [line_u $net]]}
    dict set fixed IN [list $uin]
    return [block tb_$tag $s 91.5 $y0 $rows $fixed 166.0 0.8]
}

# --------------------------------------------------------------------------
# Bias: mirror branch, enable, timer, run and bypass logic
# --------------------------------------------------------------------------

proc rings::bias {y0} {
    set rows {
        nmos {
            {mm1  1.27 10   pdiode IBIAS nm1}
            {mm2  1.27 10   nm1    IBIAS nm2}
            {mm3  1.27 10   nm2    IBIAS nm3}
            {mm4  1.27 10   nm3    IBIAS nm4}
            {mm5  1.27 10   nm4    IBIAS nm5}
            {mm6  1.27 10   nm5    IBIAS nm6}
            {mm7  1.27 10   nm6    IBIAS nm7}
            {mm8  1.27 10   nm7    IBIAS nm8}
            {mm9  1.27 10   nm8    IBIAS nm9}
            {mm10 1.27 10   nm9    IBIAS VSS}
            {me3  1    1    VSS    enb   IBIAS}
            {mb1  0.3  0.13 NBS    bypassb IBIAS}
            {mb3  0.3  0.13 IBIAS  bypassb NBD}
            {me2  0.15 0.13 VSS    EN    enb}
            {mj9  0.3  0.13 early  enb   VSS}
            {mh9  0.3  0.13 late   enb   VSS}
            {ms10 0.15 10   VSS    IBIAS ns9}
            {ms9  0.15 10   ns9    IBIAS ns8}
            {ms8  0.15 10   ns8    IBIAS ns7}
            {ms7  0.15 10   ns7    IBIAS ns6}
            {ms6  0.15 10   ns6    IBIAS ns5}
            {ms5  0.15 10   ns5    IBIAS ns4}
            {ms4  0.15 10   ns4    IBIAS ns3}
            {ms3  0.15 10   ns3    IBIAS ns2}
            {ms2  0.15 10   ns2    IBIAS ns1}
            {ms1  0.15 10   ns1    IBIAS ramp}
            {mj8  0.15 10   VSS    IBIAS jn}
            {mj6  0.15 10   jn     ramp  jy}
            {mj5  0.15 10   jy     ramp  early}
            {mj7  0.15 1    jy     early VDD}
            {mk2  0.15 0.13 RUNB   early VSS}
            {mk4  0.3  0.13 VSS    RUNB  RUN}
            {mh8  0.3  10   VSS    IBIAS hn}
            {mh6  0.3  1    hn     ramp  hy}
            {mh5  0.3  1    hy     ramp  late}
            {mh7  0.15 1    hy     late  VDD}
            {mr2  0.15 0.13 bypassb late VSS}
            {mr4  0.15 0.13 VSS    bypassb bypass}
        }
        pmos {
            {me4  1    1    pdiode EN    VDD}
            {me1  0.3  0.13 VDD    EN    enb}
            {mt1  0.5  1    VDD    EN    ramp}
            {mj1  6    10   VDD    pdiode jp}
            {mj2  2    1    jp     ramp  jx}
            {mj3  2    1    jx     ramp  early}
            {mj4  0.15 10   jx     early VSS}
            {mk1  0.3  0.13 RUNB   early VDD}
            {mk3  0.6  0.13 VDD    RUNB  RUN}
            {mh1  0.6  10   VDD    pdiode hp}
            {mh2  0.3  1    hp     ramp  hx}
            {mh3  0.3  1    hx     ramp  late}
            {mh4  0.15 1    hx     late  VSS}
            {mr1  0.3  0.13 bypassb late VDD}
            {mr3  0.3  0.13 VDD    bypassb bypass}
            {mb2  0.3  0.13 pdiode bypass PBS}
            {mb4  0.3  0.13 PBD    bypass pdiode}
        }
    }
    set fixed {}
    foreach net {VSS VDD RUN RUNB} {
        set u [line_u $net]
        dict set fixed $net [list [expr {-$u}] $u]
    }
    foreach net {NB PB} {
        set u [line_u $net]
        dict set fixed ${net}S [list [expr {-$u}]]
        dict set fixed ${net}D [list $u]
    }
    dict set fixed IBIAS {0.0}
    dict set fixed pdiode {-1.0}
    dict set fixed ramp {-45.0}
    return [block bias 1 -176.0 $y0 $rows $fixed 176.0 -0.8]
}

# --------------------------------------------------------------------------
# Line resistors
# --------------------------------------------------------------------------

# Magic writes rhigh without nSD and EXTBlock, so both are written here as
# a GDS cell of their own and read back read-only, which keeps the layers.
proc rings::marker_cell {file cell rects} {
    set record {apply {{type data} {
        return [binary format Sa* [expr {[string length $data] + 4}] $type][set data]
    }}}
    set date [binary format S12 {126 12 24 0 0 0 126 12 24 0 0 0}]
    set name [binary format a* $cell]
    if {[string length $name] % 2} {append name \x00}
    set out ""
    append out [{*}$record \x00\x02 [binary format S 600]]
    append out [{*}$record \x01\x02 $date]
    append out [{*}$record \x02\x06 "MARKERS\x00"]
    append out [{*}$record \x03\x05 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append out [{*}$record \x05\x02 $date]
    append out [{*}$record \x06\x06 $name]
    foreach r $rects {
        lassign $r layer type x1 y1 x2 y2
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append out [{*}$record \x08\x00 ""]
        append out [{*}$record \x0d\x02 [binary format S $layer]]
        append out [{*}$record \x0e\x02 [binary format S $type]]
        append out [{*}$record \x10\x03 [binary format I* $xy]]
        append out [{*}$record \x11\x00 ""]
    }
    append out [{*}$record \x07\x00 ""]
    append out [{*}$record \x04\x00 ""]
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}

# Four rhigh lines of 12 segments each in series, interleaved one strip per
# resistor in the order below. Both ends of every resistor lie at the bottom.
proc rings::line_resistors {yb markers} {
    set order {RNS RND RPS RPD}
    set ends  {RNS {NBS IBIAS} RND {IBIAS NBD} RPS {PBS pdiode} RPD {pdiode PBD}}
    set track {NBS 170.3 IBIAS 170.3 NBD 170.3 PBS 169.6 pdiode 169.6 PBD 169.6}
    set segments 12
    set pitch 1.2
    set count [expr {4 * $segments}]
    set u0 [expr {-($count - 1) * $pitch / 2.0}]

    # strips
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$u0 + $i * $pitch}]
        box 0 0 0 0
        magic::gencell sg13g2::rhigh xrl_$i w 0.5 l 26.0 bar 0 guard 0
        select cell xrl_$i
        lassign [box values] x1 y1 x2 y2
        move to [expr {$x - ($x2 - $x1) / 2.0}] $yb
        select clear
        set height [expr {$y2 - $y1}]
    }
    set ylow  [expr {$yb + 0.19}]
    set yhigh [expr {$yb + $height - 0.19}]

    # series joints, top after even segments and bottom after odd ones
    for {set r 0} {$r < 4} {incr r} {
        for {set j 0} {$j < $segments - 1} {incr j} {
            set xa [expr {$u0 + (4 * $j + $r) * $pitch}]
            set xb [expr {$xa + 4 * $pitch}]
            if {$j % 2 == 0} {
                set yh $yhigh
                set yt [expr {$yhigh + 0.9 + 0.6 * $r}]
            } else {
                set yh $ylow
                set yt [expr {$ylow - 0.9 - 0.6 * $r}]
            }
            foreach x [list $xa $xb] {
                vwire metal2 $x $yh $yt 0.26
                cut 2 $x $yt vh
            }
            hwire metal3 [expr {$xa - 0.2}] [expr {$xb + 0.2}] $yt 0.26
        }
    }

    # ends on the line tracks
    set spans {}
    for {set r 0} {$r < 4} {incr r} {
        lassign [dict get $ends [lindex $order $r]] first last
        foreach net [list $first $last] i [list $r [expr {$count - 4 + $r}]] {
            set x [expr {$u0 + $i * $pitch}]
            set yt [dict get $track $net]
            vwire metal2 $x $ylow $yt 0.26
            cut 2 $x $yt vh
            dict lappend spans $net $x
        }
    }
    set reach [dict create NBS [expr {-[line_u NB]}] NBD [line_u NB] \
        PBS [expr {-[line_u PB]}] PBD [line_u PB] IBIAS 0.0 pdiode -1.0]
    dict for {net xs} $spans {
        set x [dict get $reach $net]
        lappend xs $x
        set yt [dict get $track $net]
        hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $yt 0.26
        cut 3 $x $yt hv
    }

    # nSD and EXTBlock over the strips
    set xa [expr {$u0 - 0.25 - 0.18}]
    set xb [expr {-$xa}]
    set ya [expr {$yb - 0.18}]
    set yc [expr {$yb + $height + 0.18}]
    marker_cell $markers rings_markers [list [list 7 0 $xa $ya $xb $yc] [list 111 0 $xa $ya $xb $yc]]
    gds readonly true
    gds read $markers
    load grosc_rings
    box 0 0 0 0
    getcell rings_markers child 0 0 parent 0 0
    select clear
    return [expr {$yhigh + 0.9 + 0.6 * 3 + 0.3}]
}

# The 5 pF timer capacitor painted as one device: the kit's generator
# stops at 30 um, and netgen would merge split parts to a different size.
proc rings::timer_cap {xc yc size} {
    set h [expr {$size / 2.0}]
    rect metal5 [expr {$xc - $h - 0.6}] [expr {$yc - $h - 0.6}] [expr {$xc + $h + 0.6}] [expr {$yc + $h + 0.6}]
    rect mimcap [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    rect mimcc [expr {$xc - $h + 0.2}] [expr {$yc - $h + 0.2}] [expr {$xc + $h - 0.2}] [expr {$yc + $h - 0.2}]
    rect metal6 [expr {$xc - $h + 0.2}] [expr {$yc - $h + 0.2}] [expr {$xc + $h - 0.2}] [expr {$yc + $h - 0.2}]
}

# Highest Metal4 point of a block's joiner for net at u
proc rings::joiner_at {joiners net u which} {
    foreach j [dict get $joiners $net] {
        lassign $j ju ys
        if {abs($ju - $u) < 0.01} {
            return [expr {$which eq "low" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
        }
    }
    error "no joiner for $net at $u"
}

# Lowest Metal4 point of a block's joiner for net
proc rings::joiner_low {joiners net} {
    set ys {}
    foreach j [dict get $joiners $net] {lappend ys {*}[lindex $j 1]}
    return [tcl::mathfunc::min {*}$ys]
}

# A ring side's lines from the arrays and the switch band up to its tap buffer
proc rings::tap_lines {set joiners node4} {
    variable ptap_mid_y
    set s [side_of $set]
    set nb_y  [dict get {SCO -3.0 DCO -4.0} $set]
    set pb_y  [dict get {SCO 166.5 DCO 167.5} $set]
    set vdd_y 164.8

    # NB from the NMOS gate bus, PB from the PMOS gate bus
    set u [line_u NB]
    hwire metal3 [expr {$s * 64.0}] [expr {$s * ($u + 0.2)}] $nb_y 0.4
    cut 3 [expr {$s * $u}] $nb_y hv
    vwire metal4 [expr {$s * $u}] $nb_y [joiner_low $joiners NB] 0.3
    set u [line_u PB]
    hwire metal3 [expr {$s * 84.0}] [expr {$s * ($u + 0.2)}] $pb_y 0.4
    cut 3 [expr {$s * $u}] $pb_y hv
    vwire metal4 [expr {$s * $u}] $pb_y [joiner_low $joiners PB] 0.3

    # supplies from the switch band's tie strip and the PMOS array's VDD bus
    set u [line_u VSS]
    stack [expr {$s * $u}] $ptap_mid_y 1 4
    vwire metal4 [expr {$s * $u}] $ptap_mid_y [joiner_low $joiners VSS] 0.3
    set u [line_u VDD]
    hwire metal1 [expr {$s * 84.0}] [expr {$s * ($u + 0.3)}] $vdd_y 1.0
    stack [expr {$s * $u}] $vdd_y 1 4
    vwire metal4 [expr {$s * $u}] $vdd_y [joiner_low $joiners VDD] 0.3

    # RUN on Metal5 and RUNB on Metal4 out to the reset devices' buses
    set reset_u 141.0
    set u [line_u RUN]
    stack [expr {$s * $u}] 131.6 4 5
    hwire metal5 [expr {$s * $u}] [expr {$s * $reset_u}] 131.6 0.4
    stack [expr {$s * $reset_u}] 131.6 3 5
    vwire metal4 [expr {$s * $u}] 131.6 [joiner_low $joiners RUN] 0.3
    set u [line_u RUNB]
    hwire metal4 [expr {$s * $u}] [expr {$s * $reset_u}] 117.9 0.3
    stack [expr {$s * $reset_u}] 117.9 3 4
    vwire metal4 [expr {$s * $u}] 117.9 [joiner_low $joiners RUNB] 0.3

    # node 4 on TopMetal1 up from its dummy capacitor to the buffer input
    set x $node4
    set yin [joiner_low $joiners IN]
    vwire metal4 $x 169.0 $yin 0.3
    stack $x 169.2 4 5
    rect metal5 [expr {$x - 0.5}] 169.0 [expr {$x + 0.5}] 170.65
    topvia $x 170.2
    vwire metal6 $x 127.0 171.2 1.8
}

# --------------------------------------------------------------------------
# Whole cell
# --------------------------------------------------------------------------

proc rings::draw {} {
    variable nwell_low
    variable ptap_mid_y
    variable ntap_low_y
    variable pmos_bottom
    set xn [nmos_array]
    set xp [pmos_array]
    set tie_column 137.5
    foreach set {SCO DCO} {
        set sign [side_of $set]
        set nodes [ring_side $set]
        set far [resets $set 139.5]
        set caps [dummies $set $tie_column]
        dict set caps_of $set $caps
        for {set k 1} {$k <= 5} {incr k} {
            lassign [dict get $nodes node$k] from to yn
            set reach [dict get $far node$k]
            if {[dict exists $caps node$k]} {set reach [dict get $caps node$k]}
            hwire metal5 $from [expr {$reach + $sign * 0.3}] $yn 0.4
        }
        ptap [expr {$sign * $tie_column - 0.15}] -1.45 [expr {$sign * $tie_column + 0.15}] $ptap_mid_y
        dict set ends $set $nodes
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set xw [expr {max(-$x1, $x2) + 1.5}]

    # tap buffers
    foreach set {SCO DCO} {
        set joiners [tapbuf $set 171.0 [expr {abs([dict get $caps_of $set node4])}]]
        tap_lines $set $joiners [dict get $caps_of $set node4]
        dict set tap_joiners $set $joiners
        set s [side_of $set]
        foreach net {OUT OUTB} port [dict get {SCO {STAP STAPB} DCO {DTAP DTAPB}} $set] {
            lassign [lindex [dict get $joiners $net] 0] u ys
            pin metal4 [expr {$s * $u}] [lindex $ys 0] $port
        }
    }
    pin metal4 [expr {-[line_u RUN]}] 150.0 RUN

    # line resistors between the buffers, bias above all
    set markers [file join [pwd] rings_markers.gds]
    set rtop [line_resistors 173.51 $markers]
    set ybias [expr {max($rtop, [dict get $tap_joiners SCO top]) + 1.0}]
    set bj [bias $ybias]
    variable bands
    set bands [list \
        "tap buffers"     171.0 [dict get $tap_joiners SCO top] \
        "line resistors"  169.6 $rtop \
        "bias devices"    $ybias [dict get $bj top] \
        "timer capacitor" [expr {$ybias + 0.6 - 0.6}] [expr {$ybias + 0.6 + 57.7 + 0.6}]]
    foreach set {SCO DCO} {
        set s [side_of $set]
        set tj [dict get $tap_joiners $set]
        foreach net {VSS VDD NB PB RUN RUNB} {
            set u [line_u $net]
            set bnet $net
            if {$net in {NB PB}} {set bnet $net[string index $set 0]}
            vwire metal4 [expr {$s * $u}] [joiner_at $tj $net $u high] \
                [joiner_at $bj $bnet [expr {$s * $u}] low] 0.3
        }
    }
    cut 3 0.0 -5.0 hv
    vwire metal4 0.0 -5.0 [joiner_at $bj IBIAS 0.0 low] 0.3
    cut 3 -1.0 168.5 hv
    vwire metal4 -1.0 168.5 [joiner_at $bj pdiode -1.0 low] 0.3

    # timer capacitor over the bias, bottom plate on the VSS line
    set size 57.7
    set yc [expr {$ybias + 0.6 + $size / 2.0}]
    set xc -81.15
    timer_cap $xc $yc $size
    set u [expr {-[line_u VSS]}]
    set y [joiner_at $bj VSS $u high]
    stack $u $y 4 5
    set y [joiner_at $bj ramp -45.0 high]
    vwire metal4 -45.0 $y [expr {$yc - 1.0}] 0.3
    stack -45.0 [expr {$yc - 1.0}] 4 5
    rect metal5 -45.5 [expr {$yc - 1.2}] -44.5 [expr {$yc + 0.45}]
    topvia -45.0 $yc
    hwire metal6 [expr {$xc + $size / 2.0 - 2.0}] -44.1 $yc 1.8
    lassign [lindex [dict get $bj EN] 0] u ys
    pin metal4 $u [lindex $ys 0] EN
    rect nwell [expr {-$xw}] $nwell_low $xw 166.0
    ptap [expr {-$xw + 0.5}] [expr {$ptap_mid_y - 0.15}] [expr {$xw - 0.5}] [expr {$ptap_mid_y + 0.15}]
    ptap [expr {-$tie_column}] -1.45 $tie_column -1.15
    rect metal1 [expr {-$tie_column - 0.3}] -1.8 [expr {$tie_column + 0.3}] -0.8
    ntap [expr {-$xw + 0.5}] [expr {$ntap_low_y - 0.15}] [expr {$xw - 0.5}] [expr {$ntap_low_y + 0.15}]
    foreach x [list [expr {-$xn}] $xn] {
        ptap [expr {$x - 0.15}] 100.0 [expr {$x + 0.15}] [expr {$ptap_mid_y + 0.15}]
    }

    # ports
    pin metal1 0.0 -1.7 VSS
    pin metal1 0.0 [expr {$pmos_bottom + 10.98 + 10.68 + 1.6}] VDD
    pin metal3 0.0 -5.0 IBIAS
    pin metal3 -60.0 -3.0 NBS
    pin metal3 60.0 -4.0 NBD
    pin metal3 -60.0 166.5 PBS
    pin metal3 60.0 167.5 PBD
    foreach set {SCO DCO} net {SENSE DTOP} {
        lassign [dict get $ends $set node1] from to yn
        pin metal5 $from $yn $net
    }
    return $ends
}
