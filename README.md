# grosc

grosc is a capacitance-to-digital converter macro for passive UHF RFID humidity
tags on IHP SG13G2. It reads a 5.0 to 6.5 pF polyimide sensor through two
identical five-stage current-starved rings locked in a first-order bang-bang
PLL. The sensor loads the sensor-controlled oscillator (SCO). The digitally
controlled oscillator (DCO) carries a fixed Co bank and a Cm bank that b_out
switches every cycle, so the duty of b_out, counted over DCO cycles, settles at
D = (Cs - Co) / Cm. The analog core runs from 0.9 to 1.1 V on sg13_lv devices,
the level shifters and the counter from the tag's 1.2 V rail, and a 300 nA
bias comes from the tag's reference.

## 1. Block diagram

```
 IBIAS -> [bias: shared mirror, per-ring 2 MOhm lines, timer, RUN, bypass] -NBS,PBS,NBD,PBD-+
 EN ----> (bias enable; RUN releases rings and flip-flop; bypass opens later)              |
 SENSE -> [SCO ring, sensor on node 1] --tapbuf--> D  [dff] --b_out--+--> [lshift] -> BOUT
 CO[8:0] -> [cobank] --+                              CK ^           |
 CM[6:0] -> [cmbank] --+-> [DCO ring, node 1] --tapbuf--+------------|--> [lshift] -> CLK
                 ^ b_out AND CM[i] (series switches) ----------------+
```

The leaf cells are xschem schematics in cells/, netlisted by the build. The
levels above them are SPICE in spice/: ring, grosc_core (both rings, both
banks, the bias) and grosc_analog (the core, the flip-flop and two level
shifters). The sensor is a bench model in spice/sensor.spice. The cells are
described in doc/core.md, doc/cells.md and doc/banks.md.

## 2. Results

The table lists the figures measured so far, each with its source and run.
Schematic figures come from the kit's cards unless the row says stand-in
cards (the kit's cards with the gate current off, doc/standin.md). The rows
of the specification that are not met stand on signoff/pending with their
reasons.

| Figure | Value | Row | Source | Run |
|---|---|---|---|---|
| Sensor at 10 and 90 %RH | 5.000 and 6.500 pF | sensor scaling | bench model | tests/sensor_check.sh, tt |
| Span, mid codes | 0.613 (0.180 to 0.793) | function_typical 0.5 to 0.7 | schematic, kit's cards, trtol 1 | make loop-corners CARDS=kit, tt, run by hand |
| Core power, VDDA and VDDL | 1.59 uW at most | power 1.8 uW, stretch 1.2 uW | schematic, kit's cards, trtol 1 | as above |
| b_out changes away from the DCO edge | 0 | R13 | schematic, kit's cards, trtol 1 | as above, both loads |
| Node 1 off its rail at a Cm change | 0.26 mV | R1, R6: 2 mV | schematic, kit's cards, trtol 1 | as above |
| Node 1 off VSS at the start of each edge, DCO, b_out high, four codes | 1.75 mV at worst (ff, 0.9 V, 70 C) | R1: 2 mV | schematic, kit's cards (stand-in cards for six ss cases that stop at RUN), trtol 1 | make review-r1, doc/review_benches.md section 3 |
| Node 1 off VSS at the DCO clock edge, same runs | 2.887 mV at worst (ff, 0.9 V, 70 C), within 0.8 mV at tt and ss; missed, on pending | R6: 2 mV | as above | as above |
| Lock from enable, mid codes | cycle 1 and 19 | startup 64 (trimmed) | schematic, kit's cards, trtol 1 | as above, 5.0 and 6.5 pF |
| Mean DCO period at 6.5 pF, mid codes | 22.6 us (23.2 ms a conversion) | conversion_time 50 ms (trimmed) | schematic, kit's cards, trtol 1 | as above |
| Offset before trim at 5.0 pF, mid codes | -3.33 %FS at tt, +33.29 %FS at ff; -33.3 %FS at ss (duty clipped at 0, stand-in cards) | offset, reported | schematic, kit's cards, trtol 1 | tclsh tcl/standin.tcl run trim CORNER -cards kit, doc/trim_corners.md section 4 |
| Co and Cm codes to spare, three process corners | Co 137 and Cm 24 at worst (ff, kit's cards); Co 143 and Cm 25 at ss (stand-in cards) | co_range, cm_range 1 | as above | as above |
| Whole macro at ss and ff, both loads, codes within range | locked, 256 cycles or more, 0 late b_out changes; duty 0.105 and 0.656 at ss (Co 186, Cm 64), 0.191 and 0.797 at ff (Co 373, Cm 105) | R10, R13 | schematic, stand-in cards, trtol 1 | tcl/standin.tcl run loop_load, doc/whole_macro_timestep.md section 4 |
| Whole macro at ff, 6.5 pF, Co 364, Cm 111 | locked at cycle 21, duty 0.813, 0 late b_out changes, node 1 1.87 mV off its rail | R10, R13, R6 | schematic, kit's cards, trtol 1 | as above, -cards kit, 10 ms |
| Duty error of reltol 1e-4 against 1e-5 | 0.0099 %FS | R20: 0.08 %FS | schematic, stand-in cards | make review-tran |
| Bias decoupling | 0 mm2 | 0.02 mm2 | schematic | cells/bias.sch |
| Flip-flop clock to Q, ss 0.9 V 0 C | 3.5 ns (2 ns edges) | dff budget 1 us | schematic, kit's cards | benches/cells/dff_tb.sp |
| Level shifter node beyond the rails | 0.065 V at worst | lshift 0.1 V | schematic, kit's cards | benches/cells/lshift_tb.sp, ten corners |
| Co and Cm carry error, ten corners | 0.46 and 0.19 LSB at worst | banks | schematic, kit's cards | benches/cells/bank_tb.sp |
| Ring-ratio drift from a 27 C trim, codes held, 17 mismatch samples | sigma 0.43 %FS to 0 C and 1.21 %FS to 70 C, worst -2.48 %FS; missed, on pending | R2: 0.40 %FS | schematic, kit's cards, trtol 1 | make review-r2, doc/review_benches.md section 10 |
| Offset at 27 C over 19 mismatch samples, mid codes of the typical trim | sigma 5.17 %FS | offset, reported | as above | as above |
| One seed draws one die: SCO period of two runs of sample 5 | 0.874 ns apart at 21.152 us (bound 2.115 ns); sample 6 119.9 ns away | same-die test | schematic, kit's cards, trtol 1 | tests/same_die_check.tcl in make test |
| Trimmed macro at tt, 5.0 and 6.5 pF, at 1.1 V 70 C and at 0.9 V 0 C, and 6.5 pF at 0.9 V 70 C | error -0.13 to +2.08 %FS (6.5 pF, 1.1 V, 70 C misses by 0.08 %FS), lock by cycle 24, 17.02 to 23.88 ms a conversion at 6.5 pF | error, startup, conversion_time | schematic, stand-in cards | tcl/standin.tcl run trimmed, doc/trim_corners.md section 5 |
| Cell decks at five crossings of process, passives, supply and temperature | dff and lshift pass at all; tapbuf misses its delay window at all and 30 nA at the two ff crossings; banks miss the 2 mV own step at the two ff crossings | cell decks' own gates | schematic, kit's cards | make crossings, doc/crossings.md |
| Kit's flip-flop stops under slow edges | 2 of 28 (stand-in 0 of 28) | tool rows' case | schematic | make tool-stop |
| Reading at 50 %RH, mid codes | duty 0.449, 5.62 pF | none (untrimmed) | schematic, stand-in cards, trtol 1 | make reading |

## 3. Use

The first command runs the macro at the typical corner at 50 %RH with mid
codes and prints the duty and the reading. It runs on the stand-in cards with
trtol 1, because the kit's cards stopped it at 4.78 ms even with trtol 1, and
every figure it prints says so. The second runs the tests.

    make reading
    make test

The test command builds the netlists and runs `tclsh tests/run.tcl`, which
ends with a line `N passed, M failed`. Longer runs are make targets whose
results are recorded in doc/: `make loop-corners` (the whole macro at tt, ss
and ff, both span ends), `make review-r1`, `make review-r3`,
`make review-bias`, `make review-tran`, `make review-r2`,
`make crossings`, `make standin-bound` and `make tool-stop`.
`make standin BENCH=NAME CORNER=NAME` runs a sign-off bench on the stand-in
cards. `make layout` draws grosc_core, `make layout-check` runs the
sign-off's DRC and LVS on it alone, and `make layout-png` redraws the plot
of section 4.

## 4. Layout

grosc_core is drawn by one Magic Tcl script, layout/core_cells.tcl, from the
kit's devices (doc/layout_core.md, doc/layout_rings.md, doc/layout_banks.md).
The rings are mirrored about the centre line, the SCO and DCO starvers stand
in one common-centroid array per device type with the mirror diodes, and
each bank's units sit in common-centroid with dummies. SENSE is a pin on
TopMetal2. The figures below come from the drawn layout of `make layout`,
checked by hand with the kit's KLayout deck on one thread and with
`make layout-check`; grosc_core has no sign-off configuration of its own yet.

| Figure | Value | Source |
|---|---|---|
| Area | 574.90 x 276.06 um, 0.159 mm2 | drawn layout, printed by make layout |
| Centroid offset, SCO against DCO starvers and each against the diodes | 0.0000 um in x and y, NMOS and PMOS | drawn layout, printed by make layout |
| MIM outside the banks | 5313 um2 of dummies and 3329 um2 of timer capacitor, none of it line decoupling (0.02 mm2 allowed) | drawn layout, printed by make layout |
| DRC, kit's KLayout deck, no density | no violations | drawn layout, run_drc.py on build/layout/grosc_core.gds |
| LVS against the schematic without the estimated wire loads | netlists match uniquely, 340 devices, 249 nets | drawn layout, make layout-check |
| Worst carry error of the extracted banks | 2.04 LSB (cobank), 1.33 LSB (cmbank); missed, on pending | extracted layout, capacitance only, doc/layout_banks.md section 7 |

No bench has run from the extraction yet.

![grosc_core layout](doc/plots/grosc_core_layout.png)

The plot is generated by layout/plot_layout.py from build/layout/grosc_core.gds.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with xschem, ngspice 45 and the IHP SG13G2 kit under
PDK_ROOT. `make signoff` runs `signoff run signoff/grosc.toml`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on signoff/pending.

ngspice 45 with the kit's PSP cards stops with "Timestep too small" in the
whole macro with its default truncation-error setting (trtol 7). With trtol 1
the kit's cards carried the macro at tt at one load, at about five times the
time points, so the loop bench runs with trtol 1. Its 6.5 pF run stopped
at 6.351 ms in the sign-off while each bit of the banks was one square MIM.
With the bits drawn as units, the CI run on a clean clone of commit 9ee8bcb
carried both loads through on the kit's cards, so function_typical (span
0.605) and power (1.587 uW) are met and no longer stand on the pending list.
The stop depends on the path of the integration, not on the circuit, and
may come back with another netlist (doc/whole_macro_timestep.md). The
ring-only and
trimmed benches, whose many points CI could not hold at that cost, keep the
default and stand there as tool rows too (doc/whole_macro_timestep.md).

CI (.ci/run) builds the netlists, runs the tests, runs the sign-off whole and
prints signoff/pending. Beside the sign-off it runs the loop bench on the
stand-in cards at tt (`make standin BENCH=loop CORNER=tt`), as a check of
the loop rows that does not depend on the kit's cards, and prints its
figures against those rows' limits; a
miss there is listed and does not fail CI, a run that does not reach its
end does. Its wall time and the CPU of the runs are recorded
below from the runs that made them.

The CPU figures below come from ngspice's transient analysis time of the named runs, on this machine while eight to twelve runs shared its eight cores.

| Run | Figure | Source |
|---|---|---|
| whole CI run, clean clone of the commit that put the stand-in loop bench into CI | 4479 s wall (75 minutes), SIGNOFF OPEN; the sign-off's loop bench stopped again at 6.351 ms in its 6.5 pF run (node en) | 8 cores, shared with other runs |
| whole CI run, clean clone of commit 9ee8bcb | 3369 s wall (56 minutes), SIGNOFF OPEN, make test 278 passed, 0 failed; the sign-off's loop bench ran both loads on the kit's cards: span 0.605, 1.587 uW | 8 cores |
| stand-in loop bench at tt in that CI run | span 0.605 (0.172 to 0.777), core power 1.79 uW, 0 late b_out changes, node 1 0.26 mV off its rail, 6.6 CPU-s per DCO cycle | stand-in cards, trtol 1 |
| whole macro, trtol 1, per DCO cycle | 9.1 s (aim 0.45 s, ceiling 1 s) | kit's cards, tt, 5.0 pF, make loop-corners CARDS=kit |
| ring-only characterisation of one trim point, windows after the lines settle (1.75 ms a run) | 535 s on the stand-in cards, 840 s on the kit's cards with trtol 1 | tt, tclsh tcl/standin.tcl run trim tt, doc/trim_corners.md section 4 |
| one trimmed point, estimated from the whole-macro run and the 208 s characterisation of that time | about 47 CPU-minutes (aim 2.5, ceiling 6) | doc/tran_step.md section 6 |
