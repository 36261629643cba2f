# Layout of grosc_core (first cut)

## 1. Design

The cell grosc_core places three drawn cells and paints the wires between them: grosc_rings (both rings, their tap buffers and the bias, described in the layout of the rings and the bias), cobank and cmbank (described in the capacitor bank layout). The procedures are in layout/core.tcl (namespace core), and layout/core_cells.tcl draws all three cells afresh with the rings' and banks' own procedures, places them and writes build/layout/grosc_core.gds, with the Magic views in build/layout/core/. No cell is edited at this level, and the estimated wire loads of the schematic have no layout counterpart.

The rings stay mirrored about their centre line (x = 0), SCO to the left. Both banks stand beside the DCO side, cobank 5 um from the rings with its bottom edge on the rings' bottom edge, and cmbank 4 um beyond cobank, raised so that both banks' TOP bridges lie at one height (y = 174.6 um). Node 1 of each ring leaves its Metal5 line at |x| = 100 um through TopVia1, a TopMetal1 pad and TopVia2, and rises on a 2 um TopMetal2 line to y = 174.6 um. From there SENSE runs left to its pin at the cell's left edge, and DTOP runs right across both banks onto their bridges. Within the rings' outline the two routes are mirror images.

The supplies and the bank inputs leave at the bottom. A 1 um Metal1 VSS rail 2.5 um below the rings joins the end of the rings' VSS bus (x = 137.4 um) and both banks' VSS pins. A 1 um Metal3 VDD rail 4.5 um below the rings joins both banks' VDD pins and a Metal3 riser beside the rings, which takes the rings' VDD from the end of their NWell tie strip at y = 139.6 um. The code lines and BOUT continue on Metal2 straight down from the banks' pins, at the banks' own 0.41 um pitch, to the cell's bottom edge.

## 2. Floorplan

The cells and wires are placed as listed below, in grosc_core's coordinates.

| Part | Place (um) | Size (um) |
|---|---|---|
| grosc_rings | origin at 0, 0 | 361.74 x 269.56, x -180.87 to 180.87, y -5.2 to 264.36 |
| cobank | origin at 237.180, 83.550 | 102.62 x 227.16 |
| cmbank | origin at 343.985, 142.475 | 101.54 x 98.57 |
| VSS rail, Metal1 | y -8.2 to -7.2 | x 137.0 to the cmbank VSS pin |
| VDD rail, Metal3 | y -10.2 to -9.2 | x 183.2 to the cmbank VDD pin |
| SENSE and DTOP, TopMetal2 | risers at x = -100 and 100, run at y = 174.6 | SENSE 132.5 um, DTOP 295.6 um (centre lines) |

The ports of grosc_core are listed below.

| Port | Layer | Place |
|---|---|---|
| SENSE | TopMetal2 | left edge, y = 174.6 um |
| VSS | Metal1 | on the VSS rail at x = 137.4 um |
| VDD | Metal3 | on the VDD rail at x = 183.47 um |
| CO8 to CO0 | Metal2 | bottom edge, x 238.18 to 241.46 um |
| BOUT, CM6 to CM0 | Metal2 | bottom edge, x 344.99 to 347.86 um |
| IBIAS | Metal3 | rings' bottom edge at x = 0 |
| EN, RUN, STAP, STAPB, DTAP, DTAPB | Metal4 | where the rings label them, inside the cell |

The layout is not symmetric in the following points. The banks, the supply rails and the VDD riser are on the DCO side only. DTOP carries 163 um more TopMetal2 than SENSE (the part beyond the rings' edge) and both banks' TOP wiring, against the sensor's load on SENSE. The rings themselves keep their own asymmetries (the timer capacitor left of the centre line, the bias block drawn across both halves).

## 3. Results

The layout was written, checked and compared by the commands below, run from the project root with PDK_ROOT=/opt/pdk.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core_cells.tcl
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/grosc_core.gds \
    --topcell=grosc_core --mp=1 --density_thr=1 --no_density --run_dir=RUN_DIR
signoff run build/layout/core/core_check.toml --only drc,lvs
```

The configuration build/layout/core/core_check.toml is written by layout/core_cells.tcl. It is of kind analog on ihp-sg13g2, lists the cell grosc_core with layout build/layout/{cell}.gds and takes as schematic build/layout/grosc_core_reference.spice, which the same script writes from the built leaf netlists and the ring and grosc_core levels with only the estimated wire loads removed. The bank schematics draw every bit k as 2^k cap_cmim units of the bit 0 size (the capacitor bank layout, section 5), so the reference holds the banks as the schematics give them.

The figures and results are listed below. They come from the drawn layout.

| Item | Result |
|---|---|
| area | 574.90 x 276.06 um = 158,707 um2 (0.159 mm2) |
| starver centroids | every offset 0.0000 um in x and y, NMOS and PMOS, SCO against DCO and each against the diode (as in the rings' section 3) |
| MIM outside the banks | 5,313 um2 in the eight dummy capacitors and 3,329 um2 in the timer capacitor, both in grosc_rings. None is line decoupling, and grosc_core adds no MIM |
| kit KLayout deck, main and extra rules, no density, one thread | no violations |
| signoff drc | pass |
| signoff lvs | pass, netlists match uniquely: 340 devices and 249 nets on both sides, 27 ports |

The area, centroids and MIM figures are printed by layout/core_cells.tcl. The MIM figure takes each dummy's MIM from its cell's outline and the painted MIM of grosc_rings from the outline of its one painted square. Density and antenna rules were not run.

## 4. Open points

The points below are not closed.

| Point | State |
|---|---|
| pin places | EN, RUN and the four tap outputs are labelled inside the cell, not at its edge, and IBIAS is on the rings' bottom edge, 6.5 um above the cell's |
| DTOP load | the TopMetal2 run of DTOP and its crossing of both banks were not extracted. The schematic's estimate (30 fF) is unchecked |
| supply width | the rails are 1 um wide and the rings' VDD enters through a 0.4 um Metal1 stub on the NWell tie strip. IR drop was not estimated |
| empty area | the space below cmbank (about 100 x 124 um) holds only its eight Metal2 lines and its supply drops |
| parasitic extraction and extracted benches | not run |
| density and antenna rules | not run |
