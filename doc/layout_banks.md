# Capacitor bank layout: cobank and cmbank

## 1. Design

Each bank is drawn by the Magic procedures of the `banks` namespace as an array of equal cap_cmim units split by a vertical channel, with a ring of dummy units around it, the fixed part above the ring and the switches in the middle of the channel. The procedure `banks::cobank` draws the cell cobank and `banks::cmbank` the cell cmbank, each into a cell of that name, which the level above places as a subcell. Run alone, the two banks are written to build/layout/cobank.gds and build/layout/cmbank.gds, and the Magic views to build/layout/banks/.

Bit 0 is one unit at the centre of the channel. Every other bit fills half-rows that touch the channel, and each half-row holds one bit, apart from the centre row. A bit's half-rows are the same on both sides of the channel and in the rows above and below the centre, so every centroid falls on the centre exactly. The bits grow outwards, bit 4 in the two rows next to the centre and bit 8 (cobank) or bit 6 (cmbank) in the outer rows, so that each bit's bus is about as long as its bit's rows. The centre row holds bits 1, 2 and 3 on each side in runs of one, two and four units, from the channel out, with 1.8 um between runs.

The units of one bit in a half-row are joined on Metal5, so a run carries no track. Each run's inner unit reaches its bit's Metal4 bus in the channel through a 1 um Metal5 stub, with the Via4 dropped straight onto the bus. The buses are 2 um apart, bit 4 outermost, and each runs only as far as its bit's rows and its switch. Bit 1's runs end on Metal5 stubs as well. Bits 2 and 3 drop to Metal3 inside their inner units and run along the row gaps below and above the centre row to the channel. Bit 0 drops through Via4 and a Metal4 link of 3 um onto its switch.

A Metal5 shield on VSS runs in every row gap, 1 um from the plates on both sides, and two short ones sit above and below bit 0. Every unit thereby sees the same load to VSS along its top and bottom edges, and neighbouring rows of different bits do not couple. The shields end on the ring's Metal5.

The switches form one stack below bit 0 in the middle of the channel, from the top bit 0, 1, 3, 2, 4, 5, 6, 7, 8 in cobank and bit 0, 1, 3, 2, 4, 5, 6 and the b_out switch in cmbank. Each bit's bus on the left and on the right joins its switch's drain through one Metal3 link at the switch's height. The code lines run on Metal2 from the gates down the channel and under the ring to their pins at the bottom edge. The VSS rail runs on Metal1 beside the stack with a substrate tap at every switch, and goes down under the ring into the ring's Metal5. In cmbank a Metal1 rail beside the stack carries the common node, and a Metal3 line takes it under the ring, up the left side and onto the fixed part's bottom plate. The switch devices and their gate contacts are as in the capacitor banks' datasheet, section 3. Each switch is generated without gate contacts and gets its own poly contact above the drain pads, because the kit's generator puts the poly contact of a 0.15 um device 0.16 um from the drain contact's Metal1 (rule M1.b asks 0.18 um).

Every MIM's top plate is node 1 (port TOP). A TopMetal1 strap runs over each half-row to a TopMetal1 spine at the array's outer edge on each side, and a third spine runs up from bit 0 over the empty middle of the channel. No TopMetal1 crosses the buses, and TopMetal1 lies over the stubs only where a strap runs on as a trim (section 7). The three spines meet on a TopMetal2 strap along the top row, and a 2 um TopMetal2 bridge at the centre takes node 1 over the ring to the fixed part's top plate, where TOP is labelled. The dummies have both plates on VSS. Their Metal5 and TopMetal1 each form one frame, joined through Via5 at the middle of the top and bottom ring rows.

TOP is labelled on TopMetal2 at the bridge. VSS and VDD are labelled on Metal1, and the code pins and BOUT on Metal2, at the bottom edge below the channel. VDD is a port only and connects to nothing.

## 2. Floorplan

The arrays are listed below. Units and fixed parts are drawn at the nearest size that the kit's generator can centre on the 5 nm grid.

| Cell | Array | Unit MIM | Unit plate | Pitch, x by y | Channel | Units | Dummies | Fixed part MIM | Switches |
|---|---|---|---|---|---|---|---|---|---|
| cobank | 33 rows of 2 x 8 | 1.58 um square | 2.78 um square | 3.38 x 5.08 um | 36.76 um | 511 | 102 | 48.46 um square, bottom plate on VSS | 13 |
| cmbank | 9 rows of 2 x 8 | 1.95 um square | 3.15 um square | 3.75 x 5.45 um | 27.94 um | 127 | 54 | 37.72 um square, bottom plate on the b_out node | 12 |

The row pitch holds the 0.3 um shield and 1 um on each side of it. The outer spine sits in a gap of 3.4 um (3.2 um in cmbank) between the last column's plates and the ring's. The ring has no dummy units over the channel, where it is a plain Metal5 and TopMetal1 strip. Eighteen places in the rows next to the centre are left empty.

The cobank map follows, top row first, one character a unit place, the digit being the bit, D a dummy, a dot an empty place and the bars the channel. In the centre row the runs are 1.8 um apart, which the map does not show.

```
DDDDDDDDD --- DDDDDDDDD
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D77777777 | | 77777777D
D77777777 | | 77777777D
D77777777 | | 77777777D
D77777777 | | 77777777D
D66666666 | | 66666666D
D66666666 | | 66666666D
D55555555 | | 55555555D
D....4444 | | 4444....D
D.3333221 |0| 1223333.D
D....4444 | | 4444....D
D55555555 | | 55555555D
D66666666 | | 66666666D
D66666666 | | 66666666D
D77777777 | | 77777777D
D77777777 | | 77777777D
D77777777 | | 77777777D
D77777777 | | 77777777D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
D88888888 | | 88888888D
DDDDDDDDD --- DDDDDDDDD
```

The cmbank map follows in the same form.

```
DDDDDDDDD --- DDDDDDDDD
D66666666 | | 66666666D
D66666666 | | 66666666D
D55555555 | | 55555555D
D....4444 | | 4444....D
D.3333221 |0| 1223333.D
D....4444 | | 4444....D
D55555555 | | 55555555D
D66666666 | | 66666666D
D66666666 | | 66666666D
DDDDDDDDD --- DDDDDDDDD
```

## 3. Centroids

The procedure prints each bit's unit count and the offset of its centroid from the array centre, computed from the units' drawn positions. The figures below are its output from `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/banks_cells.tcl`.

| Bit | cobank units | cobank offset x, y (um) | cmbank units | cmbank offset x, y (um) |
|---|---|---|---|---|
| 0 | 1 | 0, 0 | 1 | 0, 0 |
| 1 | 2 | 0, 0 | 2 | 0, 0 |
| 2 | 4 | 0, 0 | 4 | 0, 0 |
| 3 | 8 | 0, 0 | 8 | 0, 0 |
| 4 | 16 | 0, 0 | 16 | 0, 0 |
| 5 | 32 | 0, 0 | 32 | 0, 0 |
| 6 | 64 | 0, 0 | 64 | 0, 0 |
| 7 | 128 | 0, 0 | | |
| 8 | 256 | 0, 0 | | |

The offsets are exactly zero, because every unit has its mirror images about both axes in the same bit. The rows now hold one bit each, so the bits are no longer spread over all radii. A linear gradient still cancels, but a quadratic one does not, and the small bits near the centre see a different mean of it than bit 8 in the outer rows.

## 4. Wiring and area

The wiring lengths are drawn centre line to centre line, from the same run as section 3. They are listed below with each cell's area.

| Cell | Half-row straps, TopMetal1 | Spines, TopMetal1 | Bridge, TopMetal2 | Stubs and gap links | Buses and switch links | Cell size | Area | First cut |
|---|---|---|---|---|---|---|---|---|
| cobank | 1734 um | 406 um | 9.8 um | 767 um | 883 um | 102.62 x 227.16 um | 23311 um2 | 13659 um2 |
| cmbank | 523 um | 109 um | 10.3 um | 179 um | 325 um | 101.54 x 98.57 um | 10009 um2 | 5185 um2 |

The area grows by 71 % in cobank and 93 % in cmbank, from the channel, the shields' row gaps and the outer spines. The trims of section 7 add 31.2 um (cobank) and 42.6 um (cmbank) of widened TopMetal1 and Metal5 over the stubs, inside the cell's outline.

## 5. Schematic and LVS

The kit's LVS setup merges parallel cap_cmim devices by adding their areas and perimeters, so 2^k drawn units match a schematic bit only when it has 2^k units of the same size. One square of the same capacitance never matches, because the units carry 2^k times its perimeter. The schematics therefore draw bit k as one cap_cmim of the bit 0 size with m = 2^k, w = l = 1.581 um in cobank and 1.947 um in cmbank. The fixed parts are unchanged.

ngspice multiplies the kit's cap_cmim subcircuit by m. A small AC deck at 1 MHz on the kit's typical capacitor cards, run under build/, gave 4.0023 fF for one 1.581 um unit, 16.009 fF for four separate units, 64.037 fF for m = 16 and 1024.589 fF for m = 256. Netgen matches m = 2^k against the 2^k drawn units (section 6). The nominal capacitance of each bit moves by less than 0.1 %, as the next table shows for the kit's 1.5 fF/um2 and 0.04 fF/um.

| Cell | Bit | Square MIM before | Before, fF | Schematic units | Schematic, fF | Drawn, fF |
|---|---|---|---|---|---|---|
| cobank | 0 | 1.581 um | 4.002 | 1 x 1.581 um | 4.002 | 3.997 |
| cobank | 4 | 6.479 um | 64.003 | 16 x 1.581 um | 64.037 | 63.958 |
| cobank | 8 | 26.075 um | 1024.030 | 256 x 1.581 um | 1024.589 | 1023.334 |
| cmbank | 0 | 1.947 um | 5.998 | 1 x 1.947 um | 5.998 | 6.016 |
| cmbank | 3 | 5.604 um | 48.004 | 8 x 1.947 um | 47.982 | 48.126 |
| cmbank | 6 | 15.947 um | 384.012 | 64 x 1.947 um | 383.855 | 385.008 |

The drawn units are 1.58 um and 1.95 um, the nearest sizes that the generator centres on the 5 nm grid. Each bit's area is thus 0.13 % below the schematic in cobank and 0.31 % above it in cmbank, inside netgen's 1 % tolerance.

The bank bench on the new netlists ran at tt, 1.0 V, 27 C and typical capacitors, from a copy of benches/cells/bank_tb.sp under build/ with only the corner block changed, as `ngspice -b` from the project root (schematic, kit's cards). Its pass line bank_pass is 1, as it was on the square-bit netlists. The capacitor banks' datasheet, section 5, gives its figures.

## 6. Checks

The checks were run with a configuration of kind analog written under build/ for the purpose (kit ihp-sg13g2, cells cobank and cmbank, layout build/layout/{cell}.gds, schematic build/netlist/{cell}.spice as `make netlist` writes it from the schematics). The commands and results are listed below.

| Check | Command | Result |
|---|---|---|
| Netlists | `make netlist` | bit k is cap_cmim of the bit 0 size with m = 2^k in both netlists |
| Layout | `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/banks_cells.tcl` | build/layout/cobank.gds and cmbank.gds, with the trims of section 7 |
| DRC, LVS, PEX | `signoff run build/bank_units.toml --only drc,lvs,pex` | pass in both cells. Netgen reports that the circuits match uniquely. Density and antenna rules were not run |
| LVS against the square-bit netlists | the same configuration with the netlists of the square MIMs, `--only lvs` | fails in both cells on area, for example cobank bit 1 at 5.094 um2 in the schematic against 4.993 um2 drawn |
| DRC, one thread | `run_drc.py --path=build/layout/CELL.gds --topcell=CELL --mp=1 --density_thr=1 --no_density` | zero errors in both cells |

Magic reads a cell's old view from build/layout/banks/ when the cell is loaded, and would draw the new layout over it, so the drawing script deletes the old views first.

## 7. Bottom-plate parasitics

The figures of this section come from the netlist that the run of section 6 extracts with Magic, capacitance only, build/signoff/bank_units/netlists/CELL.spice. They were computed by a Python script under build/, which is not part of the project's code and has no tests. It reproduces the figures of the layout without trims to 0.01 LSB. They are computed as follows.

- A bit's drawn capacitance C_k is the sum of its cap_cmim units at 1.5 fF/um2 and 0.04 fF/um of perimeter.
- C_t,k is the extracted coupling from the bit's plate to TOP, which adds to the bit. C_p,k is every other coupling of the plate, to VSS, the code lines, the switch stacks' middle nodes and the other bits' plates.
- The bit's step is (C_k + C_t,k)^2 / (C_k + C_t,k + C_p,k), the LSB is the sum of the steps over 2^N - 1, and the carry error at bit k is bit k's step less the steps of the bits below it and one LSB, in LSB.
- The network figure solves the extracted capacitance network code by code. On plates and their stacks' middle nodes are joined to VSS, off plates and their middle nodes float, and VSS, the code lines and the common node are quiet. C(n) is the capacitance that TOP sees at code n, the LSB is (C(2^N - 1) - C(0)) / (2^N - 1), and the carry error at bit k is (C(2^k) - C(2^k - 1)) / LSB - 1.

The first formula counts a coupling between two plates as a load on both, even when both float, so it overstates the carry errors wherever small bits couple to each other. The network figure is the one that the extracted netlist implies. Neither holds the switches' own junction and overlap capacitance, about 0.15 fF a plate (the capacitor banks' datasheet, section 5). Its rows below add 0.15 fF from each plate to VSS.

The trims are TopMetal1 over a bit's own Metal5 stub, where the half-row's strap runs on inwards from the inner unit. Both layers are widened to 2.6 um over the trim, which gives 0.126 fF per um of a half-row in cobank and 0.123 fF in cmbank. A 1.64 um strap over the 1 um stub gave 0.067 fF per um in a trial, too little for bit 4, whose stub holds at most about 5.9 um of trim. The trims drawn are listed below with the extracted gain of the plate's coupling to TOP.

| Cell | Bit | Trim a half-row | Half-rows | Plate to TOP before | Plate to TOP now | Gain |
|---|---|---|---|---|---|---|
| cobank | 4 | 4.4 um | 4 | 4.38 fF | 6.47 fF | 2.09 fF |
| cobank | 5 | 3.4 um | 4 | 9.02 fF | 10.74 fF | 1.72 fF |
| cmbank | 4 | 3.45 um | 4 | 4.72 fF | 6.38 fF | 1.66 fF |
| cmbank | 6 | 3.6 um | 8 | 20.20 fF | 23.63 fF | 3.43 fF |

The trims were chosen on the network solution of the layout without trims. Every carry from bit 4 up is positive, so bits 0 to 3 are too small against the larger bits. A trim on bit 4 or above can only move that excess between the carries from bit 4 up, and cannot lower carry 4 itself. The least worst carry that non-negative trims on bits 4 to 8 reach is 1.94 LSB in cobank (2.11, 1.19 and 1.02 fF on bits 4 to 6) and 1.30 LSB in cmbank (1.70 fF on bit 4 and 3.53 fF on bit 6), from a linear model of the network. A widened piece shorter than 1.64 um fails rule TM1.a, as a 1.0 um trim on cobank's bit 6 did in a trial with 16 errors. Bit 6 of cobank therefore has no trim, and bits 4 and 5 aim at 2.2 and 1.7 fF instead, which the model puts at 2.05 LSB.

The parasitics of each plate of the present layout, in fF, follow.

| Cell | Bit | Drawn | Plate to TOP | Plate to all but TOP | To other bits | To VSS | Largest neighbour | Step, first formula |
|---|---|---|---|---|---|---|---|---|
| cobank | 0 | 4.00 | 0.20 | 1.10 | 0.11 | 0.76 | CO0 0.15 | 3.32 |
| cobank | 1 | 7.99 | 0.59 | 5.79 | 2.58 | 2.88 | bit 3 1.43 | 5.12 |
| cobank | 2 | 15.99 | 1.17 | 7.99 | 3.53 | 4.11 | bit 3 1.66 | 11.71 |
| cobank | 3 | 31.98 | 2.39 | 11.51 | 4.00 | 7.16 | bit 2 1.66 | 25.75 |
| cobank | 4 | 63.96 | 6.47 | 14.84 | 4.86 | 9.68 | bit 5 2.31 | 58.17 |
| cobank | 5 | 127.92 | 10.74 | 22.14 | 5.26 | 16.57 | bit 6 2.38 | 119.56 |
| cobank | 6 | 255.83 | 18.10 | 39.38 | 6.19 | 32.85 | bit 7 3.43 | 239.51 |
| cobank | 7 | 511.67 | 36.12 | 76.04 | 9.59 | 66.04 | bit 8 5.81 | 481.02 |
| cobank | 8 | 1023.33 | 73.01 | 149.31 | 6.33 | 141.73 | bit 7 5.81 | 964.93 |
| cmbank | 0 | 6.02 | 0.20 | 1.18 | 0.12 | 0.83 | CM0 0.15 | 5.22 |
| cmbank | 1 | 12.03 | 0.56 | 5.20 | 2.18 | 2.67 | bit 3 1.21 | 8.91 |
| cmbank | 2 | 24.06 | 1.26 | 7.56 | 2.93 | 4.28 | bit 3 1.46 | 19.50 |
| cmbank | 3 | 48.13 | 2.59 | 11.51 | 3.44 | 7.71 | bit 2 1.46 | 41.34 |
| cmbank | 4 | 96.25 | 6.38 | 14.96 | 4.03 | 10.57 | bit 5 1.90 | 89.58 |
| cmbank | 5 | 192.50 | 10.02 | 23.05 | 4.37 | 18.30 | bit 6 2.15 | 181.83 |
| cmbank | 6 | 385.01 | 23.63 | 43.22 | 2.55 | 39.94 | bit 5 2.15 | 369.55 |

The carry errors in LSB follow, without the trims and with them, with the worst of each line in the last column.

| Cell | Trims | Figure | Carry 1 | Carry 2 | Carry 3 | Carry 4 | Carry 5 | Carry 6 | Carry 7 | Carry 8 | Worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cobank | none | first formula, wiring | -0.53 | -0.11 | +0.52 | +1.83 | +3.21 | +4.10 | +4.66 | +5.44 | 5.44 |
| cobank | none | network, wiring | +0.16 | +0.23 | -0.05 | +1.40 | +2.18 | +2.53 | +3.07 | +0.10 | 3.07 |
| cobank | none | network, with switches | +0.16 | +0.26 | -0.01 | +1.46 | +2.27 | +2.66 | +3.23 | +0.29 | 3.23 |
| cobank | drawn | first formula, wiring | -0.52 | -0.13 | +0.50 | +2.28 | +3.14 | +3.25 | +3.78 | +4.56 | 4.56 |
| cobank | drawn | first formula, with switches | -0.51 | -0.11 | +0.53 | +2.34 | +3.22 | +3.36 | +3.92 | +4.73 | 4.73 |
| cobank | drawn | network, wiring | +0.19 | +0.22 | -0.09 | +1.89 | +2.04 | +1.55 | +2.03 | -0.93 | 2.04 |
| cobank | drawn | network, with switches | +0.20 | +0.24 | -0.05 | +1.95 | +2.14 | +1.68 | +2.20 | -0.74 | 2.20 |
| cmbank | none | first formula, wiring | -0.35 | -0.03 | +0.38 | +1.36 | +2.32 | +2.83 |  |  | 2.83 |
| cmbank | none | network, wiring | +0.10 | +0.14 | +0.03 | +1.02 | +1.61 | +0.99 |  |  | 1.61 |
| cmbank | none | network, with switches | +0.10 | +0.15 | +0.06 | +1.07 | +1.68 | +1.09 |  |  | 1.68 |
| cmbank | drawn | first formula, wiring | -0.35 | -0.05 | +0.37 | +1.59 | +2.07 | +3.11 |  |  | 3.11 |
| cmbank | drawn | first formula, with switches | -0.34 | -0.03 | +0.40 | +1.64 | +2.13 | +3.20 |  |  | 3.20 |
| cmbank | drawn | network, wiring | +0.11 | +0.12 | +0.01 | +1.26 | +1.33 | +1.23 |  |  | 1.33 |
| cmbank | drawn | network, with switches | +0.11 | +0.14 | +0.04 | +1.31 | +1.40 | +1.32 |  |  | 1.40 |

The trims cut the network figure from 3.07 to 2.04 LSB in cobank and from 1.61 to 1.33 LSB in cmbank, so they are kept. The first formula of cmbank rises from 2.83 to 3.11 LSB, because it counts the trimmed bits' couplings to floating neighbours as load. The network solution of cobank gives a span of 1939.5 fF against 2042.7 fF drawn and 3899.2 fF at code 0, and that of cmbank a span of 730.5 fF against 764.0 fF drawn and 2270.7 fF at code 0. The plate-to-VSS term of about 0.52 fF a unit in cobank and 0.6 fF in cmbank, mostly the shields, and the plate-to-TOP term of about 0.28 fF a unit (0.31 fF in cmbank) are nearly the same in every unit and so leave the weights binary. Together they cost about 5 % of each span.

The first cut is compared below with the present routing, from the same procedure on the first cut's extraction, which the same command made from its layout.

| Cell | Figure | First cut | Present |
|---|---|---|---|
| cobank | bit 0 plate to all but TOP | 15.1 fF | 1.10 fF |
| cobank | bit 0 plate to other bits | 12.9 fF | 0.11 fF |
| cobank | bit 8 plate to all but TOP | 731 fF | 149 fF |
| cobank | plate to TOP, a unit | 0.35 fF | 0.28 fF |
| cobank | worst carry, first formula | 156.4 LSB | 4.56 LSB |
| cobank | worst carry, network | 35.7 LSB | 2.04 LSB |
| cmbank | bit 0 plate to all but TOP | 9.3 fF | 1.18 fF |
| cmbank | bit 6 plate to all but TOP | 189 fF | 43.2 fF |
| cmbank | worst carry, first formula | 28.0 LSB | 3.11 LSB |
| cmbank | worst carry, network | 8.5 LSB | 1.33 LSB |

What is left is the wiring that does not grow with a bit's size. Bits 1, 2 and 3 carry 5.8, 8.0 and 11.5 fF (cobank) against 1.2, 2.3 and 4.7 fF at the large bits' rate per unit. Their links from the centre row to the stack, the gap links of bits 2 and 3 under the shields, and the channel crossing of about 30 um make up most of it. Every bit from 4 up adds a channel crossing and the part of its bus that runs down to the stack, so the carry errors grow from bit 4 to bit 7 without the trims. Bit 8's longer stubs happen to balance carry 8. With the small bits' load to VSS cut to the large bits' rate, the network carry errors of cobank without trims fall to at most 1.75 LSB, so the channel crossings alone still exceed the aim.

The network solution of the layout without trims also shows what would null the carries. Extra plate-to-TOP capacitance of 1.4, 0.9, 1.4, 3.9, 2.1, 1.2, 1.0, 0 and 11.3 fF on bits 0 to 8 of cobank, and 1.4, 0.9, 1.5, 3.7, 1.7, 0 and 3.5 fF on bits 0 to 6 of cmbank, brings every carry within 0.04 LSB without loading an off bit. The drawn trims hold only the part of it on bits 4 to 6. The small bits have no Metal5 to spare for a trim, and without theirs the carries from bit 4 up stay near 2 LSB in cobank and 1.3 LSB in cmbank.

## 8. Open points

The following points are not closed.

| Point | State |
|---|---|
| Carry error | worst 2.04 LSB in cobank and 1.33 LSB in cmbank from the network solution of the extraction with the trims, against 0.25 LSB. It comes from the small bits' links and the channel crossings (section 7) |
| Plate-to-plate coupling | below a tenth of the LSB only for bit 0 (0.11 fF and 0.12 fF). Bits 1 to 8 couple 2.2 to 9.6 fF to the other bits, mostly to neighbouring buses and between the small bits' links |
| Trim | drawn on bits 4 and 5 of cobank and bits 4 and 6 of cmbank. Bits 0 to 3 need 0.9 to 3.9 fF more plate-to-TOP capacitance, for which no place is drawn |
| Quadratic gradient | one bit a row no longer spreads each bit over all radii |
| Switch parasitic | the switches add about 0.15 fF a plate, which the extraction does not hold |
| Extracted bank bench | not run. The bank bench ran on the schematic only |
| Carry figure script | kept under build/, not part of the project's code and without tests |
| Density and antenna rules | not run on the banks alone |
