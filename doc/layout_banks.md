# Capacitor bank layout: cobank and cmbank

## 1. Design

Each bank is drawn by the Magic procedures of the `banks` namespace as a common-centroid array of equal cap_cmim units, a ring of dummy units around it, the fixed part above the ring and the switch column to its left. The procedure `banks::cobank` draws the cell cobank and `banks::cmbank` the cell cmbank, each into a cell of that name, which the level above places as a subcell. Run alone, the two banks are written to build/layout/cobank.gds and build/layout/cmbank.gds, and the Magic views to build/layout/banks/.

Bit 0 is the unit at the array centre. Every other unit is paired with the unit mirrored through the centre, and the pairs are taken nearest first. Pair n goes to bit (bits - 1 - t), where t is the number of trailing zero bits of n, so bit 8 of cobank takes every odd pair and bit 1 takes pair 128. Every bit is thereby spread over all radii, and every bit's centroid falls on the centre exactly. Pairs left over after the last bit are the farthest ones, in the array's corners, and become dummies joined to the ring.

Every MIM's top plate is node 1 (port TOP). TopMetal1 straps run along each row over the units' top plates, and one TopMetal1 spine on the centre column joins the rows, so the wiring is mirror-symmetric about both axes of the array. The ring's own TopMetal1 is on VSS, so node 1 crosses the ring to the fixed part's top plate on a 2 um wide TopMetal2 bridge, where TOP is labelled. The dummies have both plates on VSS: their Metal5 bottom plates are joined into one ring, and their top plates are strapped on TopMetal1 and taken down to Metal5 at the lower left corner.

Each active unit's bottom plate drops through Via4 onto a Metal4 track of its bit under its row. The tracks run to the left of the ring, where each bit has its own Metal3 bus, and each bus reaches its switch on Metal2. The switches are sg13_lv_nmos devices of the schematic's sizes, generated without gate contacts, because the kit's generator puts the poly contact of a 0.15 um device 0.16 um from the drain contact's Metal1 (rule M1.b asks 0.18 um). Each switch gets its own poly contact above the drain pads. A substrate tap on the Metal1 VSS rail sits beside every switch row. The code gates are labelled on Metal2 at the left edge.

## 2. Floorplan

The arrays are listed below. Units and fixed parts are drawn at the nearest size that the kit's generator can centre on the 5 nm grid.

| Cell | Active array | With ring | Unit MIM | Cell pitch | Units | Dummies | Fixed part MIM | Switches |
|---|---|---|---|---|---|---|---|---|
| cobank | 19 x 27 | 21 x 29 | 1.58 um square | 3.38 x 4.20 um | 511 | 98 (96 ring, 2 corner) | 48.46 um square, bottom plate on VSS | 13 |
| cmbank | 9 x 15 | 11 x 17 | 1.95 um square | 3.75 x 3.75 um | 127 | 60 (52 ring, 8 corner) | 37.72 um square, bottom plate on the b_out node | 12 |

The cobank plates are 3.60 um tall rather than 2.78 um, so that all nine Metal4 tracks of a row pass under them and every unit can drop its via onto its own track.

The cobank map follows, top row first, one character a cell, the digit being the bit and D a dummy.

```
DDDDDDDDDDDDDDDDDDDDD
DD765677757888888888D
D7748888888675736888D
D6888757676888887678D
D8477888888567658887D
D6288777576888887788D
D8866888888717748847D
D8388876888368865787D
D7886876888578878768D
D8847868888757848877D
D8768788887367686886D
D5882888874856748778D
D7578886875868757888D
D7777888867877778888D
D5766888880888886675D
D8888777787688887777D
D8887578685786888757D
D8778476584788882885D
D6886867637888878678D
D7788487578888687488D
D8678788758886786887D
D7875688638886788838D
D7488477178888886688D
D8877888886757778826D
D7888567658888887748D
D8767888886767578886D
D8886375768888888477D
D888888888757776567DD
DDDDDDDDDDDDDDDDDDDDD
```

The cmbank map follows in the same form.

```
DDDDDDDDDDD
DDD66655DDD
D634526664D
D566663556D
D656635144D
D656652466D
D554653666D
D455456666D
D666606666D
D666654554D
D666356455D
D664256656D
D441536656D
D655366665D
D466625436D
DDD55666DDD
DDDDDDDDDDD
```

The switch column holds, from the top, bits 8 to 0 of cobank, and the b_out switch followed by bits 6 to 0 of cmbank. Bits 0 to 3 are stacks of two 0.15 um by 0.13 um devices, the other bits one such device, and the b_out switch is 0.7 um by 0.13 um.

## 3. Centroids

The procedure prints each bit's unit count and the offset of its centroid from the array centre. The figures below are its output from `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/banks_cells.tcl`.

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

The offsets are exactly zero, because every unit but bit 0's has its mirror image in the same bit.

## 4. Node 1 wiring and area

The estimated lengths of the node 1 wiring are drawn centre line to centre line. They are listed below with each cell's area.

| Cell | Row straps, TopMetal1 | Spine, TopMetal1 | Bridge, TopMetal2 | Total | Code tracks, Metal4 | Cell size | Area |
|---|---|---|---|---|---|---|---|
| cobank | 1636 um | 109 um | 8.9 um | 1754 um | 6718 um | 79.86 x 171.04 um | 13659 um2 |
| cmbank | 420 um | 53 um | 8.6 um | 481 um | 1561 um | 50.31 x 103.07 um | 5185 um2 |

## 5. Schematic change for LVS

The schematics draw each bit as one square MIM, sized so that its area and perimeter terms add up to 2^k LSB. The kit's LVS setup merges parallel cap_cmim devices by adding their areas, so 2^k units can never match one square of the same capacitance, because the units carry 2^k times the perimeter. The units below therefore match the present netlists only in topology. The schematics need each bit k drawn as 2^k repeated cap_cmim instances of the bit 0 size between TOP and the bit's bottom plate node, w = l = 1.581 um in cobank and 1.947 um in cmbank, with the fixed parts unchanged. The nominal capacitance of each bit moves by less than 0.1 %, as the next table shows for the kit's 1.5 fF/um2 and 0.04 fF/um.

| Cell | Bit | Present MIM | Present, fF | Proposed units | Proposed, fF | Drawn, fF |
|---|---|---|---|---|---|---|
| cobank | 0 | 1.581 um | 4.002 | 1 x 1.581 um | 4.002 | 3.997 |
| cobank | 4 | 6.479 um | 64.003 | 16 x 1.581 um | 64.037 | 63.958 |
| cobank | 8 | 26.075 um | 1024.030 | 256 x 1.581 um | 1024.589 | 1023.334 |
| cmbank | 0 | 1.947 um | 5.998 | 1 x 1.947 um | 5.998 | 6.016 |
| cmbank | 3 | 5.604 um | 48.004 | 8 x 1.947 um | 47.982 | 48.126 |
| cmbank | 6 | 15.947 um | 384.012 | 64 x 1.947 um | 383.855 | 385.008 |

## 6. Checks

The checks were run with a configuration of kind analog (kit ihp-sg13g2, both cells, layout build/layout/{cell}.gds) written under build/ for the purpose. The results are listed below.

| Check | Command | Schematic | Result |
|---|---|---|---|
| DRC | `signoff run build/banks_layout.toml --only drc,lvs` | present netlists | pass, zero errors in both cells. Density and antenna rules were not run |
| LVS | same run | present netlists | fail in both cells, on cap_cmim area only: bit 1 reads 4.99 um2 against 5.09 um2 and bit 6 159.8 um2 against 169.3 um2 in cobank, bit 6 243.4 um2 against 254.3 um2 in cmbank |
| DRC, LVS, PEX | `signoff run build/banks_layout_units.toml --only drc,lvs,pex` | the present netlists with each bit rewritten as in section 5 | pass in both cells |
| DRC, one thread | `run_drc.py --path=build/layout/CELL.gds --topcell=CELL --mp=1 --density_thr=1 --no_density` | | zero errors in both cells |

## 7. Bottom-plate parasitics

The extraction of the pass in section 6 shows that the bottom-plate wiring spoils the banks, and this first cut must not be used in the rings as it stands. An off bit's plate floats, so node 1 still sees the bit in series with everything on the plate, and a bit's step shrinks by roughly its plate's parasitic where that is small against the bit. The parasitics extracted by Magic (capacitance only, no resistance) are listed below.

| Cell | Bit | Drawn, fF | Plate to all but TOP, fF | Largest neighbours, fF | Plate to TOP, fF |
|---|---|---|---|---|---|
| cobank | 0 | 4.0 | 15.1 | bit 1 5.8, bit 8 4.2, VSS 2.2 | 0.5 |
| cobank | 1 | 8.0 | 38.4 | bit 2 15.1, bit 8 5.9 | 0.8 |
| cobank | 4 | 64.0 | 188 | bit 5 85.2, bit 3 31.3 | 6.4 |
| cobank | 8 | 1023.3 | 731 | bit 7 487, bit 6 71, VSS 63 | 88.9 |
| cmbank | 0 | 6.0 | 9.3 | bit 1 3.5, bit 6 3.0, VSS 1.7 | 0.5 |
| cmbank | 3 | 48.1 | 88.1 | bit 4 39.1, bit 2 19.3 | 3.0 |
| cmbank | 6 | 385.0 | 189 | bit 5 123.6, VSS 25.9 | 20.8 |

Most of it is lateral coupling between neighbouring Metal4 tracks, which run 0.21 um apart under every row in bit order, and the overlap of each track with the other bits' Metal5 plates above it. The off-plate parasitic of the schematic's switch alone is about 0.15 fF (the capacitor banks' datasheet, section 5). The plate-to-TOP term adds 0.35 fF per unit, about 8.7 % to every cobank bit and 5.4 % to every cmbank bit, from TopMetal1 over the plates' rims.

## 8. Open points

The following points are not closed.

| Point | State |
|---|---|
| Bottom-plate parasitics | 15.1 fF on the cobank LSB plate against 4 fF. The tracks need spacing of a micrometre or more, no run under other bits' plates, and rows that hold few bits each, before the banks can load the DCO |
| LVS against the present schematics | fails on area only; the schematics need the units of section 5 |
| Plate-to-TOP term | 0.35 fF a unit, to be taken into the bit sizes or reduced with narrower TopMetal1 over the plate rims |
| Extracted bank bench | not run |
| Density and antenna rules | not run on the banks alone |
