# ==========================================================================
# banks.tcl: Co and Cm capacitor banks in Magic
# ==========================================================================

namespace eval banks {
    variable grid        0.005
    variable track_pitch 0.41
    variable track_width 0.20
    variable tm1_width   1.64
    variable plate_rim   0.60
    variable plate_gap   0.60
    variable switch_gap  1.60

    # Bank descriptions
    #   unit and fixed are MIM sides in um, on a 0.01 um grid because the
    #   kit's generator draws each device centred on its origin.
    variable cobank {
        name     cobank
        code     CO
        bits     9
        columns  19
        rows     27
        unit     1.58
        fixed    48.46
        fixed_to VSS
        stacked  {0 1 2 3}
    }
    variable cmbank {
        name     cmbank
        code     CM
        bits     7
        columns  9
        rows     15
        unit     1.95
        fixed    37.72
        fixed_to bf
        stacked  {0 1 2 3}
        bout_w   0.7
    }
}

# --------------------------------------------------------------------------
# Drawing primitives
# --------------------------------------------------------------------------

proc banks::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

proc banks::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc banks::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc banks::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc banks::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    set bbox [select bbox]
    select clear
    return $bbox
}

# Cuts 0.2 um square, each metal between two cuts a 0.5 um pad. Cuts of
# one stack are stepped by 0.5 um because Magic keeps one contact type on
# each plane.
proc banks::via_stack {x y bottom top} {
    set metals {m1 m2 m3 m4 m5}
    set cuts   {via1 via2 via3 via4}
    set x0 $x
    for {set level $bottom} {$level < $top} {incr level} {
        set cut [lindex $cuts [expr {$level - 1}]]
        square $cut $x $y 0.1
        rect [lindex $metals [expr {$level - 1}]] [expr {$x0 - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
        set x0 $x
        set x [expr {$x + 0.5}]
    }
    set x [expr {$x - 0.5}]
    rect [lindex $metals [expr {$top - 1}]] [expr {$x - 0.25}] [expr {$y - 0.25}] \
        [expr {$x + 0.25}] [expr {$y + 0.25}]
    return $x
}

# --------------------------------------------------------------------------
# Common-centroid plan
# --------------------------------------------------------------------------

proc banks::trailing_zeros {n} {
    set count 0
    while {($n & 1) == 0} {
        set n [expr {$n >> 1}]
        incr count
    }
    return $count
}

proc banks::by_radius {a b} {
    foreach {ra aa} [lrange $a 0 1] {rb ab} [lrange $b 0 1] break
    if {abs($ra - $rb) > 1e-9} {
        return [expr {$ra < $rb ? -1 : 1}]
    }
    if {abs($aa - $ab) > 1e-9} {
        return [expr {$aa < $ab ? -1 : 1}]
    }
    return 0
}

# Bit 0 takes the centre cell. The other cells are taken as pairs mirrored
# through the centre, nearest first, and pair n goes to bit
# (bits - 1 - trailing zeros of n), which spreads every bit over all radii.
# Pairs left over, the farthest, become dummies joined to the ring.
proc banks::plan {columns rows bits px py} {
    set half_c [expr {($columns - 1) / 2}]
    set half_r [expr {($rows - 1) / 2}]
    set pairs {}
    for {set j 0} {$j <= $half_r} {incr j} {
        for {set i -$half_c} {$i <= $half_c} {incr i} {
            if {$j == 0 && $i <= 0} continue
            set radius [expr {($i * $px) ** 2 + ($j * $py) ** 2}]
            lappend pairs [list $radius [expr {atan2($j, $i)}] $i $j]
        }
    }
    set pairs [lsort -command banks::by_radius $pairs]
    set needed [expr {(1 << ($bits - 1)) - 1}]
    if {$needed > [llength $pairs]} {
        error "array of $columns by $rows is too small for $bits bits"
    }

    set map [dict create]
    for {set i [expr {-$half_c - 1}]} {$i <= $half_c + 1} {incr i} {
        for {set j [expr {-$half_r - 1}]} {$j <= $half_r + 1} {incr j} {
            dict set map $i,$j D
        }
    }
    dict set map 0,0 0
    set n 0
    foreach pair $pairs {
        incr n
        lassign [lrange $pair 2 3] i j
        if {$n <= $needed} {
            set bit [expr {$bits - 1 - [trailing_zeros $n]}]
        } else {
            set bit D
        }
        dict set map $i,$j $bit
        dict set map [expr {-$i}],[expr {-$j}] $bit
    }
    return $map
}

proc banks::centroids {map bits px py} {
    set result {}
    for {set k 0} {$k < $bits} {incr k} {
        set sx 0.0
        set sy 0.0
        set count 0
        dict for {cell bit} $map {
            if {$bit ne $k} continue
            lassign [split $cell ,] i j
            set sx [expr {$sx + $i * $px}]
            set sy [expr {$sy + $j * $py}]
            incr count
        }
        lappend result $k $count [expr {$sx / $count}] [expr {$sy / $count}]
    }
    return $result
}

proc banks::text_map {map half_c half_r} {
    set lines {}
    for {set j [expr {$half_r + 1}]} {$j >= -$half_r - 1} {incr j -1} {
        set line ""
        for {set i [expr {-$half_c - 1}]} {$i <= $half_c + 1} {incr i} {
            append line [dict get $map $i,$j]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# Switches
# --------------------------------------------------------------------------

# The kit's generator puts the poly contact of a 0.15 um device 0.16 um from
# the drain contact's Metal1 (M1.b asks 0.18), so every switch is generated
# without gate contacts and gets its own contact above the drain pads.
proc banks::drain_top {w} {
    return [expr {$w < 0.3 ? 0.105 : $w / 2.0 - 0.07}]
}

proc banks::terminal_x {w side} {
    set offset [expr {$w < 0.3 ? 0.285 : 0.255}]
    return [expr {$side eq "left" ? -$offset : $offset}]
}

proc banks::gate_y {w} {
    return [snap [expr {[drain_top $w] + 0.45}]]
}

proc banks::nmos {cell w x y} {
    place $cell $x $y
    set yc [expr {$y + [gate_y $w]}]
    rect poly [expr {$x - 0.065}] [expr {$y + $w / 2.0 + 0.17}] [expr {$x + 0.065}] $yc
    square poly $x $yc 0.15
    square pc $x $yc 0.08
    rect m1 [expr {$x - 0.13}] [expr {$yc - 0.2}] [expr {$x + 0.13}] [expr {$yc + 0.2}]
    square via1 $x $yc 0.1
}

# Via from a drain or source pad up to a Metal2 wire at the pad's height
proc banks::terminal_via {w x y side} {
    set tx [expr {$x + [terminal_x $w $side]}]
    square m1 $tx $y 0.15
    square via1 $tx $y 0.1
    return $tx
}

proc banks::tap {x y} {
    square psd $x $y 0.25
    square psc $x $y 0.08
    square m1 $x $y 0.15
}

# --------------------------------------------------------------------------
# Bank
# --------------------------------------------------------------------------

proc banks::draw {spec} {
    variable track_pitch
    variable track_width
    variable tm1_width
    variable plate_rim
    variable plate_gap
    variable switch_gap

    set name     [dict get $spec name]
    set code     [dict get $spec code]
    set bits     [dict get $spec bits]
    set columns  [dict get $spec columns]
    set rows     [dict get $spec rows]
    set unit     [dict get $spec unit]
    set fixed    [dict get $spec fixed]
    set fixed_to [dict get $spec fixed_to]
    set stacked  [dict get $spec stacked]

    # Pitches
    set plate [expr {$unit + 2 * $plate_rim}]
    set span  [expr {$bits * $track_pitch - ($track_pitch - $track_width)}]
    set plate_h [expr {max($plate, $span + 0.12)}]
    set plate_h [expr {2 * [snap [expr {$plate_h / 2.0}]]}]
    set px [snap [expr {$plate + $plate_gap}]]
    set py [snap [expr {$plate_h + $plate_gap}]]
    set strap [expr {max($tm1_width, 2 * [snap [expr {($unit + 0.06) / 2.0}]])}]
    set hs [expr {$strap / 2.0}]
    set hp [expr {$plate / 2.0}]
    set half_c [expr {($columns - 1) / 2}]
    set half_r [expr {($rows - 1) / 2}]
    set ring_x [expr {($half_c + 1) * $px}]
    set ring_y [expr {($half_r + 1) * $py}]

    set map [plan $columns $rows $bits $px $py]

    # Units and dummies
    set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit \
        wmin 1.14 lmin 1.14 doports 0]
    load $name
    dict for {cell bit} $map {
        lassign [split $cell ,] i j
        place $unit_cell [expr {$i * $px}] [expr {$j * $py}]
    }

    # Tall plates under the code tracks
    if {$plate_h > $plate} {
        dict for {cell bit} $map {
            if {$bit eq "D"} continue
            lassign [split $cell ,] i j
            set x [expr {$i * $px}]
            set y [expr {$j * $py}]
            rect m5 [expr {$x - $hp}] [expr {$y + $hp}] [expr {$x + $hp}] [expr {$y + $plate_h / 2.0}]
            rect m5 [expr {$x - $hp}] [expr {$y - $plate_h / 2.0}] [expr {$x + $hp}] [expr {$y - $hp}]
        }
    }

    # Dummy ring and leftover dummies, both plates on VSS
    dict for {cell bit} $map {
        if {$bit ne "D"} continue
        lassign [split $cell ,] i j
        set x [expr {$i * $px}]
        set y [expr {$j * $py}]
        square m6 $x $y $hs
        set right [expr {$i + 1}],$j
        set above $i,[expr {$j + 1}]
        if {[dict exists $map $right] && [dict get $map $right] eq "D"} {
            rect m6 $x [expr {$y - $hs}] [expr {$x + $px}] [expr {$y + $hs}]
            rect m5 [expr {$x + $hp - 0.1}] [expr {$y - $hp}] [expr {$x + $px - $hp + 0.1}] [expr {$y + $hp}]
        }
        if {[dict exists $map $above] && [dict get $map $above] eq "D"} {
            rect m6 [expr {$x - $hs}] $y [expr {$x + $hs}] [expr {$y + $py}]
            rect m5 [expr {$x - $hp}] [expr {$y + $hp - 0.1}] [expr {$x + $hp}] [expr {$y + $py - $hp + 0.1}]
        }
    }

    # Node 1: one TopMetal1 strap a row, one spine on the centre column
    set strap_length 0.0
    for {set j -$half_r} {$j <= $half_r} {incr j} {
        set imin {}
        set imax {}
        for {set i -$half_c} {$i <= $half_c} {incr i} {
            if {[dict get $map $i,$j] eq "D"} continue
            if {$imin eq {}} {set imin $i}
            set imax $i
        }
        for {set i $imin} {$i <= $imax} {incr i} {
            if {[dict get $map $i,$j] eq "D"} {
                error "dummy inside row $j of $name"
            }
        }
        set y [expr {$j * $py}]
        rect m6 [expr {$imin * $px - $hs}] [expr {$y - $hs}] [expr {$imax * $px + $hs}] [expr {$y + $hs}]
        set strap_length [expr {$strap_length + ($imax - $imin) * $px}]
    }
    set top_row [expr {$half_r * $py}]
    rect m6 -$hs [expr {-$top_row - $hs}] $hs [expr {$top_row + $hs}]
    set spine_length [expr {2 * $top_row}]

    # Code tracks on Metal4 under each row, buses on Metal3 left of the ring
    set bus_x0 [expr {-$ring_x - $hp - 0.6}]
    set bus_low  [dict create]
    set bus_high [dict create]
    set via_dx [expr {$unit / 2.0 + 0.3}]
    set track_length 0.0
    for {set k 0} {$k < $bits} {incr k} {
        set bus_x [expr {$bus_x0 - $k * $track_pitch}]
        set offset [expr {-$span / 2.0 + $track_width / 2.0 + $k * $track_pitch}]
        for {set j -$half_r} {$j <= $half_r} {incr j} {
            set columns_k {}
            for {set i -$half_c} {$i <= $half_c} {incr i} {
                if {[dict get $map $i,$j] eq $k} {lappend columns_k $i}
            }
            if {$columns_k eq {}} continue
            set y [expr {$j * $py + $offset}]
            set x_end [expr {[lindex $columns_k end] * $px + $via_dx}]
            rect m4 [expr {$bus_x - 0.15}] [expr {$y - 0.1}] [expr {$x_end + 0.15}] [expr {$y + 0.1}]
            set track_length [expr {$track_length + $x_end - $bus_x}]
            foreach i $columns_k {
                square via4 [expr {$i * $px + $via_dx}] $y 0.1
            }
            square via3 $bus_x $y 0.1
            if {![dict exists $bus_low $k]} {dict set bus_low $k $y}
            dict set bus_high $k $y
        }
    }
    set bus_left [expr {$bus_x0 - ($bits - 1) * $track_pitch}]

    # Switch column
    set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.15 l 0.13 nf 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load $name
    set right_x [expr {$bus_left - 1.2}]
    set left_x  [expr {$right_x - $switch_gap}]
    set common_x [expr {$left_x - 1.2}]
    set vss_x [expr {$fixed_to eq "VSS" ? $left_x - 1.2 : $left_x - 2.2}]
    set edge_x [expr {$vss_x - 1.6}]
    set slots $bits
    if {$fixed_to ne "VSS"} {incr slots}
    set pitch_sw [expr {min(6.0, (2.0 * $top_row - 4.0) / ($slots - 1))}]
    set y_sw0 [expr {-($slots - 1) * $pitch_sw / 2.0}]
    set switch_ys {}
    set device_count 0
    set pins [dict create]

    for {set k 0} {$k < $bits} {incr k} {
        set y [snap [expr {$y_sw0 + ($bits - 1 - $k) * $pitch_sw}]]
        lappend switch_ys $y
        set bus_x [expr {$bus_x0 - $k * $track_pitch}]
        set yg [expr {$y + [gate_y 0.15]}]
        nmos $switch_cell 0.15 $right_x $y
        incr device_count
        set lower_x $right_x
        if {[lsearch $stacked $k] >= 0} {
            nmos $switch_cell 0.15 $left_x $y
            incr device_count
            rect m1 [expr {$left_x + [terminal_x 0.15 right]}] [expr {$y - 0.1}] \
                [expr {$right_x + [terminal_x 0.15 left]}] [expr {$y + 0.1}]
            set lower_x $left_x
        }

        # Bottom plate side
        set tx [terminal_via 0.15 $right_x $y right]
        rect m2 [expr {$tx - 0.15}] [expr {$y - 0.1}] [expr {$bus_x + 0.15}] [expr {$y + 0.1}]
        square via2 $bus_x $y 0.1
        dict set bus_low $k [expr {min([dict get $bus_low $k], $y)}]
        dict set bus_high $k [expr {max([dict get $bus_high $k], $y)}]

        # Common side: VSS, or the b_out node on Metal3
        set lx [expr {$lower_x + [terminal_x 0.15 left]}]
        if {$fixed_to eq "VSS"} {
            rect m1 $vss_x [expr {$y - 0.1}] $lx [expr {$y + 0.1}]
        } else {
            terminal_via 0.15 $lower_x $y left
            rect m2 [expr {$common_x - 0.15}] [expr {$y - 0.1}] [expr {$lx + 0.15}] [expr {$y + 0.1}]
            square via2 $common_x $y 0.1
        }
        tap $vss_x $y

        # Gate to the code pin
        rect m2 [expr {$edge_x + 0.4}] [expr {$yg - 0.1}] [expr {$right_x + 0.15}] [expr {$yg + 0.1}]
        dict set pins $code$k [list $edge_x [expr {$yg - 0.1}] [expr {$edge_x + 0.4}] [expr {$yg + 0.1}]]
    }

    # Buses
    for {set k 0} {$k < $bits} {incr k} {
        set bus_x [expr {$bus_x0 - $k * $track_pitch}]
        rect m3 [expr {$bus_x - 0.1}] [expr {[dict get $bus_low $k] - 0.15}] \
            [expr {$bus_x + 0.1}] [expr {[dict get $bus_high $k] + 0.15}]
    }

    # b_out switch above the code switches, source on VSS
    if {$fixed_to ne "VSS"} {
        set w [dict get $spec bout_w]
        set bout_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 nf 1 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
        load $name
        set y [snap [expr {$y_sw0 + $bits * $pitch_sw}]]
        lappend switch_ys $y
        set yg [expr {$y + [gate_y $w]}]
        nmos $bout_cell $w $left_x $y
        incr device_count
        rect m1 $vss_x [expr {$y - 0.1}] [expr {$left_x + [terminal_x $w left]}] [expr {$y + 0.1}]
        set tx [terminal_via $w $left_x $y right]
        rect m2 [expr {$common_x - 0.15}] [expr {$y - 0.1}] [expr {$tx + 0.15}] [expr {$y + 0.1}]
        square via2 $common_x $y 0.1
        tap $vss_x $y
        rect m2 [expr {$edge_x + 0.4}] [expr {$yg - 0.1}] [expr {$left_x + 0.15}] [expr {$yg + 0.1}]
        dict set pins BOUT [list $edge_x [expr {$yg - 0.1}] [expr {$edge_x + 0.4}] [expr {$yg + 0.1}]]
    }

    # Fixed part above the ring, node 1 bridged over the ring on TopMetal2
    set fixed_cell [magic::gencell_makecell sg13g2::cap_cmim w $fixed l $fixed \
        wmax 75 lmax 75 doports 0]
    load $name
    set fixed_plate [expr {$fixed + 2 * $plate_rim}]
    set fixed_y [snap [expr {$ring_y + $hp + 1.0 + $fixed_plate / 2.0}]]
    place $fixed_cell 0 $fixed_y
    set fixed_top_bottom [expr {$fixed_y - $fixed / 2.0 + 0.2}]
    set bridge_y [expr {$fixed_top_bottom + 1.5}]
    square m6 0 $top_row 0.95
    square via6 0 $top_row 0.95
    square via6 0 $bridge_y 0.95
    rect m7 -1.0 [expr {$top_row - 1.0}] 1.0 [expr {$bridge_y + 1.0}]
    set bridge_length [expr {$bridge_y - $top_row}]
    if {$fixed_to eq "VSS"} {
        rect m5 -5.0 [expr {$ring_y + $hp - 0.1}] 5.0 [expr {$fixed_y - $fixed_plate / 2.0 + 0.1}]
    } else {
        # Bottom plate of the fixed part to the b_out node
        set tab_y $fixed_y
        rect m5 [expr {$common_x + 0.25}] [expr {$tab_y - 0.6}] \
            [expr {-$fixed_plate / 2.0 + 0.1}] [expr {$tab_y + 0.6}]
        via_stack $common_x $tab_y 3 5
        rect m3 [expr {$common_x - 0.1}] [expr {[tcl::mathfunc::min {*}$switch_ys] - 0.15}] \
            [expr {$common_x + 0.1}] $tab_y
    }

    # VSS: rail on Metal1, stack at the lower left corner of the ring
    set corner_y [expr {-$ring_y}]
    set corner_x [expr {-$ring_x}]
    set stack_top [via_stack $vss_x $corner_y 1 5]
    set v5_x [expr {$corner_x - $hp - 0.92}]
    rect m5 [expr {$stack_top - 0.25}] [expr {$corner_y - 0.6}] [expr {$corner_x - $hp + 0.1}] [expr {$corner_y + 0.6}]
    square via5 $v5_x $corner_y 0.31
    rect m6 [expr {$v5_x - 0.82}] [expr {$corner_y - $hs}] $corner_x [expr {$corner_y + $hs}]
    set rail_top [expr {[tcl::mathfunc::max {*}$switch_ys] + 0.6}]
    rect m1 [expr {$vss_x - 0.3}] [expr {$corner_y - 0.25}] [expr {$vss_x + 0.3}] $rail_top

    # Ports in the schematic's order
    pin VDD m1 [expr {$edge_x}] [expr {$corner_y + 2.0}] [expr {$edge_x + 0.6}] [expr {$corner_y + 2.6}]
    pin VSS m1 [expr {$vss_x - 0.3}] [expr {$corner_y - 0.25}] [expr {$vss_x + 0.3}] [expr {$corner_y + 0.35}]
    pin TOP m7 -1.0 [expr {$bridge_y - 1.0}] 1.0 [expr {$bridge_y + 1.0}]
    if {$fixed_to ne "VSS"} {
        pin BOUT m2 {*}[dict get $pins BOUT]
    }
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        pin $code$k m2 {*}[dict get $pins $code$k]
    }

    # Report
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts "$name: array $columns x $rows units of $unit um, ring of dummies, pitch $px x $py um"
    puts [format "%s: cell %.2f x %.2f um, area %.0f um2" $name $width $height [expr {$width * $height}]]
    puts "$name: $device_count switches"
    foreach {k count cx cy} [centroids $map $bits $px $py] {
        if {abs($cx) < 1e-9} {set cx 0.0}
        if {abs($cy) < 1e-9} {set cy 0.0}
        puts [format "%s: bit %d  %4d units  centroid offset %+.4f %+.4f um" $name $k $count $cx $cy]
    }
    set dummies 0
    dict for {cell bit} $map {if {$bit eq "D"} {incr dummies}}
    puts "$name: $dummies dummies"
    puts [format "%s: node 1 wiring, row straps %.1f um, spine %.1f um, bridge %.1f um" \
        $name $strap_length $spine_length $bridge_length]
    puts [format "%s: code tracks %.1f um on Metal4" $name $track_length]
    puts "$name: map, top row first, D dummy"
    puts [text_map $map $half_c $half_r]
    return $map
}

proc banks::cobank {} {
    variable cobank
    return [draw $cobank]
}

proc banks::cmbank {} {
    variable cmbank
    return [draw $cmbank]
}
