# Layout of the rings and the bias (first cut)

## 1. Design

The cell grosc_rings holds everything of grosc_core but the Co and Cm banks: the SCO and DCO rings with their tap buffers, and the bias with its line resistors and timer capacitor. It is drawn by the procedures of layout/rings.tcl (namespace rings), which place the kit's devices through magic::gencell and paint every wire, and layout/rings_cells.tcl writes it to build/layout/grosc_rings.gds and grosc_rings.mag. DTOP, node 1 of the DCO, is a port where the banks attach, as SENSE is for the sensor.

The starvers of both rings and the mirror's diodes sit in two arrays on the centre line (x = 0), NMOS below and PMOS above. Every starver is a stack of 10 um long units, and each stack is drawn as one column: ten 3.8/10 um NMOS units or two 6/10 um PMOS units in series, joined by Metal1 between their contacts, with the gates strapped on Metal2 along both sides. The loaded stage has k = 6 stacks a side, as drawn in its schematic, so a ring owns ten columns per array: six for stage_load and one for each of stages 2 to 5. The intermediate nodes of stage_load's six stacks are joined by Metal3 straps across the array, so that the layout has the schematic's six-finger devices.

The rest of each ring is mirrored about the centre line, SCO to the left and DCO to the right, drawn by the same procedures with the sign of x reversed. Outward from the arrays follow the stage switches (stage_load's six 1/1 um pairs, then one pair for each of stages 2 to 5), the reset devices on nodes 1 to 5, and the four 1 pF cap_cmim dummies on nodes 2 to 5.

Above the PMOS array each ring has its tap buffer, again mirrored, and the bias sits above both buffers across the full width. The tap buffers and the bias are drawn as rows of devices, NMOS rows above a substrate tie strip and PMOS rows below an NWell tie strip, with one Metal3 track per net and row and Metal4 joiners between the rows. Each tap buffer takes node 4 on TopMetal1 from that node's dummy capacitor. Its lines (NB, PB, RUN, RUNB, VDD and VSS) run on Metal4 verticals at fixed distances from the centre line (85.5 to 90.5 um), so the two buffers see mirrored wiring, and the same verticals continue up into the bias. RUN reaches each side's reset devices on Metal5 and RUNB on Metal4.

The four 312 um rhigh line resistors (NBS, NBD, PBS and PBD to their diode nodes, about 1 MOhm each) stand between the two tap buffers on the centre line. Each is 12 strips of 0.5 by 26 um in series, and the 48 strips are interleaved one strip per resistor in the repeated order RNS, RND, RPS, RPD at a 1.2 um pitch. The two resistors of each line pair (RNS and RND, RPS and RPD) are neighbours in every group of four, so their centroids lie one pitch (1.2 um) apart along x and their lengths are identical. The series joints are on Metal3 above and below the strips, and both ends of every resistor leave at the bottom. Magic writes rhigh without nSD and EXTBlock, so both layers are written over the strips as a GDS cell of their own (rings_markers) and read back read-only.

The 5 pF timer capacitor is painted as a single 57.7 um square MIM over the bias devices, left of the centre line (centre at x = -81.15 um). The kit's Magic generator stops at 30 um a side, and netgen would merge split parts to a device of a different size, so the single square matches the schematic's one device. Its bottom plate is on the VSS line through Metal5, and its top plate reaches the ramp node through TopMetal1.

## 2. Floorplan

The bands of the cell are listed below from the bottom, with their heights in the cell's own coordinates. The upper four bands are printed by layout/rings_cells.tcl.

| Band | y range (um) | Contents |
|---|---|---|
| gate buses | -5.2 to -2.8 | NBS, NBD and IBIAS on Metal3 |
| VSS bus | -1.8 to -0.8 | Metal1 over a substrate tie |
| NMOS array | 0 to 109.5 | 23 columns of ten 3.8/10 um units |
| NMOS tracks | 111.0 to 118.2 | one Metal3 track per stage and ring, to the stage switches |
| switch band | 119.3 to 129.9 | tie strip, stage switches, reset devices, ring nodes on Metal5 (the reset gates' RUN bus lies at 131.6, outside the tracks) |
| PMOS tracks | 131.0 to 138.2 | one Metal3 track per stage and ring |
| NWell tie | 139.6 | full width, VDD |
| PMOS array | 141.5 to 163.2 | 23 columns of two 6/10 um units |
| VDD bus | 164.8 | Metal1 over an NWell tie |
| gate buses | 166.5 to 168.5 | PBS, PBD and the PMOS diode node on Metal3 |
| line resistors | 169.60 to 203.18 | 104 interleaved rhigh strips on the centre line, with their joints and end tracks |
| tap buffers | 171.00 to 204.46 | one each side, outward from \|x\| = 91.5 um |
| bias devices | 205.46 to 251.23 | MM branch, EN gating, timer, Schmitt stages, RUN drivers and bypass switches |
| timer capacitor | 205.46 to 264.36 | 57.7 um MIM over the bias devices |

The dummy capacitors stand below the switch band beyond |x| = 138.5 um, each bottom plate tied to a substrate-tie column at |x| = 137.5 um, and each top plate reaches its node on TopMetal1.

## 3. Common-centroid arrays

Both arrays use the same assignment of columns, listed below by column index from left to right. S is an SCO column, D a DCO column, L marks a column of stage_load and a digit the stage that owns the column, B is the mirror diode (MD1 to MD10 in the NMOS array, MQ1 and MQ2 in the PMOS array) and X is a dummy with every terminal on its supply.

```
index  -11 -10  -9  -8  -7  -6  -5  -4  -3  -2  -1   0   1   2   3   4   5   6   7   8   9  10  11
unit     X  DL  SL  S4  D5  DL  SL  S2  D3  DL  SL   B  SL  DL  D2  S3  SL  DL  D4  S5  SL  DL   X
NMOS  T   T               T               T               T               T               T    T
```

In the NMOS array a substrate tie runs the full height of the array in the gaps marked T (between columns 2 and 3, 6 and 7, 10 and 11 on each side, and at both edges), so that every N+ area lies within 20 um of a tie. The NMOS column pitch is 5.0 um, widened by 2.0 um where a tie sits. The PMOS columns stand at a 7.2 um pitch and are tied by the full-width NWell ties above and below them. Every column of a set spans the same rows, so the sets can differ only along x, and each set is symmetric about x = 0.

The script prints the centroid of every set from the placed devices' gates. The offsets it printed on the last run are listed below.

| Array | Sets | dx (um) | dy (um) | Units |
|---|---|---|---|---|
| NMOS | SCO against DCO | 0.0000 | 0.0000 | 100, 100 |
| NMOS | SCO against diode | 0.0000 | 0.0000 | 100, 10 |
| NMOS | DCO against diode | 0.0000 | 0.0000 | 100, 10 |
| PMOS | SCO against DCO | 0.0000 | 0.0000 | 20, 20 |
| PMOS | SCO against diode | 0.0000 | 0.0000 | 20, 2 |
| PMOS | DCO against diode | 0.0000 | 0.0000 | 20, 2 |

## 4. Results

The figures below come from the drawn layout of this first cut, from the run of layout/rings_cells.tcl listed below. The cell measures 361.74 um by 269.56 um (97,511 um2), of which the NMOS array takes about 130 um by 110 um and the PMOS array about 168 um by 22 um.

The layout was written, checked and compared by the commands below, run from the project root with PDK_ROOT=/opt/pdk.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rings_cells.tcl
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/grosc_rings.gds \
    --topcell=grosc_rings --mp=1 --density_thr=1 --no_density --run_dir=RUN_DIR
signoff run build/layout/rings/rings_check.toml --only drc,lvs
```

The configuration build/layout/rings/rings_check.toml is written by layout/rings_cells.tcl. It is of kind analog on ihp-sg13g2, lists the cell grosc_rings with layout build/layout/{cell}.gds and takes as schematic build/layout/grosc_rings_reference.spice. That netlist is written on every run from the built leaf netlists and the ring and grosc_core levels, with the two bank instances and the estimated wire loads removed and DTOP made a port.

The results of the checks are listed below.

| Check | Result |
|---|---|
| kit KLayout deck, main and extra rules, no density, one thread | no violations |
| signoff drc | pass |
| signoff lvs | pass, netlists match uniquely: 281 devices and 207 nets on both sides, 11 ports |

Density and antenna rules were not run, and no parasitic extraction of this cell was made.

## 5. Open points

The points below are not closed.

| Point | State |
|---|---|
| pin places | EN, RUN and the four tap outputs are Metal4 labels inside the cell, not at its edge |
| supply width | VDD and VSS reach the upper bands through 0.3 um Metal4 verticals, and the cell's VDD enters the level above through the NWell tie strip. IR drop was not estimated |
| line decoupling | none drawn, so the lines carry only the starvers' gates and the wiring |
| extracted benches | none run on this layout |
| density and antenna rules | not run |
