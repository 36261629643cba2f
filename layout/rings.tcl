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
    variable top          grosc_rings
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

proc rings::pin {layer x y net} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}

# Substrate tie strip: psc core, psd around, metal1 on top
proc rings::ptap {x1 y1 x2 y2} {
    rect psd  [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc  $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc rings::ntap {x1 y1 x2 y2} {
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
        load $top
        select cell $name
    }
    lassign [dict get $offsets $def] dx dy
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
        rect via5 [expr {$xt - 0.21}] [expr {$yn - 0.21}] [expr {$xt + 0.21}] [expr {$yn + 0.21}]
        dict set ends node$node $xt
    }
    return $ends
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
