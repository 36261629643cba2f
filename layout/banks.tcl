# ==========================================================================
# banks.tcl: Co and Cm capacitor banks in Magic
# ==========================================================================

namespace eval banks {
    variable grid         0.005
    variable tm1_width    1.64
    variable trim_width   2.60
    variable plate_rim    0.60
    variable plate_gap    0.60
    variable run_gap      1.80
    variable shield_space 1.00
    variable shield_width 0.30
    variable half_columns 8
    variable bus_pitch    2.00
    variable code_pitch   0.41
    variable link_pitch   1.40
    variable switch_pitch 1.60
    variable switch_gap   1.60

    # Bank descriptions
    #   unit and fixed are MIM sides in um, on a 0.01 um grid because the
    #   kit's generator draws each device centred on its origin.
    #   row0 lists bit and units a side in the centre row, from the channel
    #   out. bands list bit, rows a side of the centre and units a half-row.
    #   order is the switch stack from the top. trim lists bit and trim
    #   length a half-row in um (layout document, section 7).
    variable cobank {
        name     cobank
        code     CO
        bits     9
        unit     1.58
        fixed    48.46
        fixed_to VSS
        stacked  {0 1 2 3}
        row0     {1 1 2 2 3 4}
        bands    {4 1 4  5 1 8  6 2 8  7 4 8  8 8 8}
        order    {0 1 3 2 4 5 6 7 8}
        trim     {4 4.4 5 3.4}
    }
    variable cmbank {
        name     cmbank
        code     CM
        bits     7
        unit     1.95
        fixed    37.72
        fixed_to bf
        stacked  {0 1 2 3}
        bout_w   0.7
        row0     {1 1 2 2 3 4}
        bands    {4 1 4  5 1 8  6 2 8}
        order    {0 1 3 2 4 5 6 BOUT}
        trim     {4 3.45 6 3.6}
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
proc banks::via_stack {x y bottom top {step 0.5}} {
    set metals {m1 m2 m3 m4 m5}
    set cuts   {via1 via2 via3 via4}
    set x0 $x
    for {set level $bottom} {$level < $top} {incr level} {
        set cut [lindex $cuts [expr {$level - 1}]]
        square $cut $x $y 0.1
        rect [lindex $metals [expr {$level - 1}]] [expr {min($x0, $x) - 0.25}] [expr {$y - 0.25}] \
            [expr {max($x0, $x) + 0.25}] [expr {$y + 0.25}]
        set x0 $x
        set x [expr {$x + $step}]
    }
    set x [expr {$x - $step}]
    rect [lindex $metals [expr {$top - 1}]] [expr {$x - 0.25}] [expr {$y - 0.25}] \
        [expr {$x + 0.25}] [expr {$y + 0.25}]
    return $x
}

# --------------------------------------------------------------------------
# Common-centroid plan
# --------------------------------------------------------------------------

# Bit 0 sits at the centre of the channel. Every other bit fills half-rows
# that touch the channel, the same on both sides and in the rows above and
# below, so its centroid is the centre. Rows hold one bit each, apart from
# the centre row, where the three smallest bits sit in runs from the channel
# out. Bits grow outwards, so each bus is about as long as its bit's rows.
proc banks::plan {spec px xc} {
    variable plate_gap
    variable run_gap

    set cells [list [list 0 0 0 0 0.0]]
    set slot 0
    set d [expr {$xc + $px / 2.0}]
    set previous {}
    foreach {bit count} [dict get $spec row0] {
        if {$previous ne {}} {
            set d [expr {$d + $px + $run_gap - $plate_gap}]
        }
        for {set n 0} {$n < $count} {incr n} {
            if {$n > 0} {set d [expr {$d + $px}]}
            incr slot
            foreach side {-1 1} {
                lappend cells [list $bit $side 0 $slot [snap $d]]
            }
        }
        set previous $bit
    }

    set row 0
    set reach [dict create]
    foreach {bit rows count} [dict get $spec bands] {
        for {set r 0} {$r < $rows} {incr r} {
            incr row
            for {set n 1} {$n <= $count} {incr n} {
                set d [snap [expr {$xc + ($n - 0.5) * $px}]]
                foreach side {-1 1} {
                    foreach j [list $row -$row] {
                        lappend cells [list $bit $side $j $n $d]
                    }
                }
            }
        }
        dict set reach $bit $row
    }
    return [list $cells $row $reach]
}

proc banks::centroids {cells bits py} {
    set result {}
    for {set k 0} {$k < $bits} {incr k} {
        set sx 0.0
        set sy 0.0
        set count 0
        foreach cell $cells {
            lassign $cell bit side j slot d
            if {$bit != $k} continue
            set sx [expr {$sx + $side * $d}]
            set sy [expr {$sy + $j * $py}]
            incr count
        }
        lappend result $k $count [expr {$sx / $count}] [expr {$sy / $count}]
    }
    return $result
}

# One character a slot, the channel as a bar, D for the dummy ring
proc banks::text_map {cells half_rows} {
    variable half_columns
    set width [expr {$half_columns + 1}]
    set grid [dict create]
    foreach cell $cells {
        lassign $cell bit side j slot d
        dict set grid $side,$j,$slot $bit
    }
    set lines {}
    for {set j [expr {$half_rows + 1}]} {$j >= -$half_rows - 1} {incr j -1} {
        set ring [expr {abs($j) == $half_rows + 1}]
        set line ""
        for {set n $width} {$n >= 1} {incr n -1} {
            if {$ring || $n == $width} {
                append line D
            } elseif {[dict exists $grid -1,$j,$n]} {
                append line [dict get $grid -1,$j,$n]
            } else {
                append line .
            }
        }
        if {$ring} {
            append line " --- "
        } elseif {$j == 0} {
            append line " |0| "
        } else {
            append line " | | "
        }
        for {set n 1} {$n <= $width} {incr n} {
            if {$ring || $n == $width} {
                append line D
            } elseif {[dict exists $grid 1,$j,$n]} {
                append line [dict get $grid 1,$j,$n]
            } else {
                append line .
            }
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
    variable tm1_width
    variable trim_width
    variable plate_rim
    variable plate_gap
    variable run_gap
    variable shield_space
    variable shield_width
    variable half_columns
    variable bus_pitch
    variable code_pitch
    variable link_pitch
    variable switch_pitch
    variable switch_gap

    set name     [dict get $spec name]
    set code     [dict get $spec code]
    set bits     [dict get $spec bits]
    set unit     [dict get $spec unit]
    set fixed    [dict get $spec fixed]
    set fixed_to [dict get $spec fixed_to]
    set stacked  [dict get $spec stacked]
    set order    [dict get $spec order]
    set top_bit  [expr {$bits - 1}]

    # Pitches
    set plate [expr {$unit + 2 * $plate_rim}]
    set hp [expr {$plate / 2.0}]
    set hs [expr {$tm1_width / 2.0}]
    set px [snap [expr {$plate + $plate_gap}]]
    set py [snap [expr {$plate + 2 * $shield_space + $shield_width}]]

    # Switch stack and code lines in the middle of the channel
    set right_x -0.4
    set left_x [expr {$right_x - $switch_gap}]
    set drain_x [expr {$right_x + [terminal_x 0.15 right] + 0.5}]
    if {$fixed_to eq "VSS"} {
        set vss_x [expr {$left_x - 1.2}]
    } else {
        set common_x [expr {$left_x - 1.0}]
        set vss_x [expr {$left_x - 2.2}]
    }
    set slots [llength $order]
    set code0_x [expr {$right_x + 1.4}]
    set code_right [expr {$code0_x + ($slots - 1) * $code_pitch + 0.1}]
    set y_sw0 [snap [expr {-($hp + $shield_space + $shield_width + 1.25)}]]
    set switch_y [dict create]
    set code_x [dict create]
    for {set m 0} {$m < $slots} {incr m} {
        set k [lindex $order $m]
        dict set switch_y $k [snap [expr {$y_sw0 - $m * $switch_pitch}]]
        dict set code_x $k [snap [expr {$code0_x + ($slots - 1 - $m) * $code_pitch}]]
    }

    # Buses, the largest bit innermost, and the links of bits 1 to 3
    set bus_x [dict create]
    set inner [expr {$code_right + 1.3}]
    for {set k $top_bit} {$k >= 4} {incr k -1} {
        dict set bus_x $k [snap [expr {$inner + ($top_bit - $k) * $bus_pitch}]]
    }
    set bus4 [dict get $bus_x 4]
    set link_x [dict create 1 [snap [expr {$bus4 + $link_pitch}]] \
        3 [snap [expr {$bus4 + 2 * $link_pitch}]] \
        2 [snap [expr {$bus4 + 3 * $link_pitch}]]]
    set xc [snap [expr {[dict get $link_x 2] + 0.5}]]

    lassign [plan $spec $px $xc] cells half_rows reach
    set outer [expr {$xc + $half_columns * $px - $plate_gap / 2.0}]
    set spine_x [snap [expr {$outer + 0.4 + $hs}]]
    set ring_x [snap [expr {$spine_x + 2 * $tm1_width + 0.3}]]
    set ring_y [expr {($half_rows + 1) * $py}]
    set top_row [expr {$half_rows * $py}]

    # Units and dummies
    set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit \
        wmin 1.14 lmin 1.14 doports 0]
    load $name
    foreach cell $cells {
        lassign $cell bit side j slot d
        place $unit_cell [expr {$side * $d}] [expr {$j * $py}]
    }
    set dummies 0
    for {set j [expr {-$half_rows - 1}]} {$j <= $half_rows + 1} {incr j} {
        foreach side {-1 1} {
            place $unit_cell [expr {$side * $ring_x}] [expr {$j * $py}]
            incr dummies
        }
    }
    foreach j [list [expr {-$half_rows - 1}] [expr {$half_rows + 1}]] {
        for {set n 1} {$n <= $half_columns} {incr n} {
            foreach side {-1 1} {
                place $unit_cell [expr {$side * ($xc + ($n - 0.5) * $px)}] [expr {$j * $py}]
                incr dummies
            }
        }
    }

    # Dummy ring on VSS, Metal5 and TopMetal1 frames joined at the channel
    foreach side {-1 1} {
        rect m5 [expr {$side * ($ring_x - $hp)}] [expr {-$ring_y - $hp}] \
            [expr {$side * ($ring_x + $hp)}] [expr {$ring_y + $hp}]
        rect m6 [expr {$side * ($ring_x - $hs)}] [expr {-$ring_y - $hs}] \
            [expr {$side * ($ring_x + $hs)}] [expr {$ring_y + $hs}]
    }
    foreach y [list -$ring_y $ring_y] {
        rect m5 [expr {-$ring_x}] [expr {$y - $hp}] $ring_x [expr {$y + $hp}]
        rect m6 [expr {-$ring_x}] [expr {$y - $hs}] $ring_x [expr {$y + $hs}]
        square via5 0 $y 0.31
    }

    # Shields on VSS in every row gap, and round bit 0
    for {set g [expr {-$half_rows - 1}]} {$g <= $half_rows} {incr g} {
        set y [expr {($g + 0.5) * $py}]
        foreach side {-1 1} {
            rect m5 [expr {$side * ($xc + $plate_gap / 2.0)}] [expr {$y - $shield_width / 2.0}] \
                [expr {$side * ($ring_x - $hp + 0.1)}] [expr {$y + $shield_width / 2.0}]
        }
    }
    set shield0_left [expr {$vss_x - 0.3}]
    foreach y [list [expr {-$py / 2.0}] [expr {$py / 2.0}]] {
        rect m5 $shield0_left [expr {$y - $shield_width / 2.0}] [expr {$hp + 0.6}] \
            [expr {$y + $shield_width / 2.0}]
        via_stack $vss_x $y 1 5
    }

    # Runs: Metal5 joined between the units of one bit in a half-row
    set runs [dict create]
    foreach cell $cells {
        lassign $cell bit side j slot d
        if {$bit == 0} continue
        dict lappend runs $bit,$side,$j $d
    }
    set stub_length 0.0
    dict for {key ds} $runs {
        lassign [split $key ,] bit side j
        set ds [lsort -real $ds]
        set y [expr {$j * $py}]
        rect m5 [expr {$side * [lindex $ds 0]}] [expr {$y - $hp}] \
            [expr {$side * [lindex $ds end]}] [expr {$y + $hp}]
        set d_in [expr {[lindex $ds 0] - $hp}]
        if {$bit >= 4} {
            # Stub from the inner unit to the bus, via straight down
            set xb [dict get $bus_x $bit]
            rect m5 [expr {$side * ($xb - 0.3)}] [expr {$y - 0.5}] \
                [expr {$side * ($d_in + 0.1)}] [expr {$y + 0.5}]
            square via4 [expr {$side * $xb}] $y 0.1
            set stub_length [expr {$stub_length + $d_in - $xb}]
        } elseif {$bit == 1} {
            set xl [dict get $link_x 1]
            rect m5 [expr {$side * ($xl + 0.2)}] [expr {$y - 0.5}] \
                [expr {$side * ($d_in + 0.1)}] [expr {$y + 0.5}]
            via_stack [expr {$side * $xl}] $y 3 5 [expr {$side * 0.5}]
            set stub_length [expr {$stub_length + $d_in - $xl}]
        } else {
            # Down to Metal3 inside the inner unit, then along the row gap
            set gap_y [expr {$bit == 2 ? -$py / 2.0 : $py / 2.0}]
            set edge_y [expr {$bit == 2 ? -$hp + 0.45 : $hp - 0.45}]
            set xs [expr {[lindex $ds 0] - 0.6}]
            via_stack [expr {$side * ($xs - 0.5)}] $edge_y 3 5 [expr {$side * 0.5}]
            set xl [dict get $link_x $bit]
            set x3 [expr {$side * ($xs - 0.5)}]
            rect m3 [expr {$x3 - 0.1}] $edge_y [expr {$x3 + 0.1}] $gap_y
            rect m3 [expr {$side * ($xl - 0.1)}] [expr {$gap_y - 0.1}] [expr {$x3 + $side * 0.1}] \
                [expr {$gap_y + 0.1}]
            set stub_length [expr {$stub_length + abs($edge_y - $gap_y) + $xs - 0.5 - $xl}]
        }
    }

    # Buses on Metal4 in the channel
    set bus_length 0.0
    for {set k 4} {$k <= $top_bit} {incr k} {
        set xb [dict get $bus_x $k]
        set reach_y [expr {[dict get $reach $k] * $py}]
        set low [expr {min(-$reach_y, [dict get $switch_y $k])}]
        foreach side {-1 1} {
            rect m4 [expr {$side * $xb - 0.15}] [expr {$low - 0.15}] \
                [expr {$side * $xb + 0.15}] [expr {$reach_y + 0.15}]
            square via3 [expr {$side * $xb}] [dict get $switch_y $k] 0.1
        }
        set bus_length [expr {$bus_length + 2 * ($reach_y - $low)}]
    }
    foreach k {1 2 3} {
        set xl [dict get $link_x $k]
        set from [expr {$k == 1 ? 0.0 : ($k == 2 ? -$py / 2.0 : $py / 2.0)}]
        set y [dict get $switch_y $k]
        foreach side {-1 1} {
            rect m3 [expr {$side * $xl - 0.1}] [expr {$y - 0.1}] [expr {$side * $xl + 0.1}] $from
        }
        set bus_length [expr {$bus_length + 2 * ($from - $y)}]
    }

    # Bit 0 drops straight onto its switch
    set y0 [dict get $switch_y 0]
    set bit0_x [expr {$drain_x + 0.5}]
    square via4 $bit0_x [expr {-$hp + 0.35}] 0.1
    rect m4 [expr {$bit0_x - 0.15}] [expr {$y0 - 0.15}] [expr {$bit0_x + 0.15}] [expr {-$hp + 0.5}]
    square via3 $bit0_x $y0 0.1
    rect m3 [expr {$drain_x - 0.15}] [expr {$y0 - 0.1}] [expr {$bit0_x + 0.15}] [expr {$y0 + 0.1}]

    # Switch stack
    set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.15 l 0.13 nf 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load $name
    set device_count 0
    set pins [dict create]
    set bottom_y [dict get $switch_y [lindex $order end]]
    set pin_y [expr {-$ring_y - $hp - 1.0}]
    foreach k $order {
        set y [dict get $switch_y $k]
        set xk [dict get $code_x $k]
        if {$k eq "BOUT"} {
            # b_out switch, drain on the common node and source on VSS
            set w [dict get $spec bout_w]
            set bout_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 nf 1 \
                topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
            load $name
            nmos $bout_cell $w $right_x $y
            incr device_count
            set yg [expr {$y + [gate_y $w]}]
            rect m1 [expr {$common_x - 0.15}] [expr {$y - 0.1}] \
                [expr {$right_x + [terminal_x $w left]}] [expr {$y + 0.1}]
            set sx [expr {$right_x + [terminal_x $w right]}]
            rect m1 [expr {$sx - 0.15}] [expr {$y - 1.15}] [expr {$sx + 0.15}] $y
            rect m1 $vss_x [expr {$y - 1.15}] [expr {$sx + 0.15}] [expr {$y - 0.85}]
            tap $vss_x $y
            rect m2 [expr {$right_x - 0.15}] [expr {$yg - 0.1}] [expr {$xk + 0.1}] [expr {$yg + 0.1}]
            rect m2 [expr {$xk - 0.1}] $pin_y [expr {$xk + 0.1}] [expr {$yg + 0.1}]
            dict set pins BOUT [list [expr {$xk - 0.1}] $pin_y [expr {$xk + 0.1}] [expr {$pin_y + 0.4}]]
            continue
        }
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

        # Bottom plate side onto the Metal3 link
        set tx [terminal_via 0.15 $right_x $y right]
        rect m2 [expr {$tx - 0.15}] [expr {$y - 0.1}] [expr {$drain_x + 0.15}] [expr {$y + 0.1}]
        square via2 $drain_x $y 0.1
        if {$k >= 1} {
            set reach_x [expr {$k >= 4 ? [dict get $bus_x $k] : [dict get $link_x $k]}]
            rect m3 [expr {-$reach_x - 0.15}] [expr {$y - 0.1}] [expr {$reach_x + 0.15}] [expr {$y + 0.1}]
            set bus_length [expr {$bus_length + 2 * $reach_x}]
        }

        # Common side on VSS or the b_out node
        set lx [expr {$lower_x + [terminal_x 0.15 left]}]
        if {$fixed_to eq "VSS"} {
            rect m1 $vss_x [expr {$y - 0.1}] $lx [expr {$y + 0.1}]
        } else {
            rect m1 [expr {$common_x - 0.15}] [expr {$y - 0.1}] $lx [expr {$y + 0.1}]
        }
        tap $vss_x $y

        # Gate to its code line, down to the pin under the ring
        rect m2 [expr {$lower_x - 0.15}] [expr {$yg - 0.1}] [expr {$xk + 0.1}] [expr {$yg + 0.1}]
        rect m2 [expr {$xk - 0.1}] $pin_y [expr {$xk + 0.1}] [expr {$yg + 0.1}]
        dict set pins $code$k [list [expr {$xk - 0.1}] $pin_y [expr {$xk + 0.1}] [expr {$pin_y + 0.4}]]
    }

    # VSS rail on Metal1, into the ring's Metal5 under the bottom row
    rect m1 [expr {$vss_x - 0.3}] $pin_y [expr {$vss_x + 0.3}] [expr {$py / 2.0 + 0.25}]
    via_stack $vss_x -$ring_y 1 5

    # Fixed part above the ring, node 1 bridged over the ring on TopMetal2
    set fixed_cell [magic::gencell_makecell sg13g2::cap_cmim w $fixed l $fixed \
        wmax 75 lmax 75 doports 0]
    load $name
    set fixed_plate [expr {$fixed + 2 * $plate_rim}]
    set fixed_y [snap [expr {$ring_y + $hp + 1.0 + $fixed_plate / 2.0}]]
    place $fixed_cell 0 $fixed_y
    set fixed_top_bottom [expr {$fixed_y - $fixed / 2.0 + 0.2}]
    set bridge_y [expr {$fixed_top_bottom + 1.5}]
    square via6 0 $bridge_y 0.95
    rect m7 -1.0 [expr {$top_row - 1.0}] 1.0 [expr {$bridge_y + 1.0}]
    set bridge_length [expr {$bridge_y - $top_row}]
    if {$fixed_to eq "VSS"} {
        rect m5 -5.0 [expr {$ring_y + $hp - 0.1}] 5.0 [expr {$fixed_y - $fixed_plate / 2.0 + 0.1}]
    } else {
        # Common node: rail beside the stack, out under the ring, round the left side
        rect m1 [expr {$common_x - 0.15}] $bottom_y [expr {$common_x + 0.15}] \
            [expr {[dict get $switch_y [lindex $order 0]] + 0.1}]
        set c3 [via_stack $common_x $bottom_y 1 3]
        set route_y [expr {-$ring_y - $hp - 0.6}]
        set out_x [expr {-$ring_x - $hp - 1.2}]
        rect m3 [expr {$c3 - 0.1}] [expr {$route_y - 0.1}] [expr {$c3 + 0.1}] $bottom_y
        rect m3 [expr {$out_x - 0.1}] [expr {$route_y - 0.1}] [expr {$c3 + 0.1}] [expr {$route_y + 0.1}]
        rect m3 [expr {$out_x - 0.1}] [expr {$route_y - 0.1}] [expr {$out_x + 0.1}] $fixed_y
        set c5 [via_stack $out_x $fixed_y 3 5]
        rect m5 [expr {$c5 - 0.25}] [expr {$fixed_y - 0.6}] \
            [expr {-$fixed_plate / 2.0 + 0.1}] [expr {$fixed_y + 0.6}]
    }

    # Node 1: TopMetal1 over each half-row, spines at both outer edges and
    # over bit 0, joined on TopMetal2 along the top row
    set strap_length 0.0
    set trim_length 0.0
    set last [dict create]
    set inner_bit [dict create]
    foreach cell $cells {
        lassign $cell bit side j slot d
        if {$bit == 0} continue
        set key $side,$j
        if {![dict exists $last $key] || [dict get $last $key] > $d} {
            dict set last $key $d
            dict set inner_bit $key $bit
        }
    }
    set trims [dict create]
    if {[dict exists $spec trim]} {
        set trims [dict get $spec trim]
    }
    dict for {key d_in} $last {
        lassign [split $key ,] side j
        set y [expr {$j * $py}]
        set x_in [expr {$d_in - $hs}]

        # Trim: TopMetal1 over a widened piece of the bit's own stub, never
        # past its via
        set bit [dict get $inner_bit $key]
        if {[dict exists $trims $bit]} {
            set stop [expr {[dict get $bus_x $bit] - 0.3}]
            set x_end $x_in
            set x_in [expr {max($stop, $x_in - [dict get $trims $bit])}]
            set ht [expr {$trim_width / 2.0}]
            rect m5 [expr {$side * $x_in}] [expr {$y - $ht}] [expr {$side * $x_end}] [expr {$y + $ht}]
            rect m6 [expr {$side * $x_in}] [expr {$y - $ht}] [expr {$side * $x_end}] [expr {$y + $ht}]
            set trim_length [expr {$trim_length + $x_end - $x_in}]
        }
        rect m6 [expr {$side * $x_in}] [expr {$y - $hs}] [expr {$side * ($spine_x + $hs)}] [expr {$y + $hs}]
        set strap_length [expr {$strap_length + $spine_x - $d_in}]
    }
    foreach side {-1 1} {
        rect m6 [expr {$side * ($spine_x - $hs)}] [expr {-$top_row - $hs}] \
            [expr {$side * ($spine_x + $hs)}] [expr {$top_row + $hs}]
        square m6 [expr {$side * $spine_x}] $top_row 0.95
        square via6 [expr {$side * $spine_x}] $top_row 0.95
    }
    rect m6 -$hs -$hs $hs [expr {$top_row + $hs}]
    square m6 0 $top_row 0.95
    square via6 0 $top_row 0.95
    rect m7 [expr {-$spine_x - 1.0}] [expr {$top_row - 1.0}] [expr {$spine_x + 1.0}] [expr {$top_row + 1.0}]
    set spine_length [expr {5 * $top_row}]

    # Ports in the schematic's order
    pin VDD m1 [expr {$vss_x - 2.5}] $pin_y [expr {$vss_x - 1.9}] [expr {$pin_y + 0.6}]
    pin VSS m1 [expr {$vss_x - 0.3}] $pin_y [expr {$vss_x + 0.3}] [expr {$pin_y + 0.6}]
    pin TOP m7 -1.0 [expr {$bridge_y - 1.0}] 1.0 [expr {$bridge_y + 1.0}]
    if {$fixed_to ne "VSS"} {
        pin BOUT m2 {*}[dict get $pins BOUT]
    }
    for {set k $top_bit} {$k >= 0} {incr k -1} {
        pin $code$k m2 {*}[dict get $pins $code$k]
    }

    # Report
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts "$name: [llength $cells] units of $unit um in [expr {2 * $half_rows + 1}] rows, pitch $px x $py um, channel [format %.2f [expr {2 * $xc}]] um"
    puts [format "%s: cell %.2f x %.2f um, area %.0f um2" $name $width $height [expr {$width * $height}]]
    puts "$name: $device_count switches"
    foreach {k count cx cy} [centroids $cells $bits $py] {
        if {abs($cx) < 1e-9} {set cx 0.0}
        if {abs($cy) < 1e-9} {set cy 0.0}
        puts [format "%s: bit %d  %4d units  centroid offset %+.4f %+.4f um" $name $k $count $cx $cy]
    }
    puts "$name: $dummies dummies"
    puts [format "%s: node 1 wiring, half-row straps %.1f um, spines %.1f um, bridge %.1f um" \
        $name $strap_length $spine_length $bridge_length]
    puts [format "%s: bottom-plate wiring, stubs %.1f um, buses and links %.1f um" \
        $name $stub_length $bus_length]
    puts [format "%s: trims over the stubs %.1f um" $name $trim_length]
    puts "$name: map, top row first, D dummy, . empty"
    puts [text_map $cells $half_rows]
    return [list $cells $half_rows]
}

proc banks::cobank {} {
    variable cobank
    return [draw $cobank]
}

proc banks::cmbank {} {
    variable cmbank
    return [draw $cmbank]
}
