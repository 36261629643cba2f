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
 IBIAS -> [bias: shared mirror, per-ring 1 MOhm lines, timer, RUN, bypass] -NBS,PBS,NBD,PBD-+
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
cards (the kit's cards with the gate current off, doc/standin.md). The bias
line resistors are 1 MOhm. Rows whose source says 2.2 MOhm lines come from
runs made before they were shortened from 2.2 MOhm and have not been run
again. The rows of the specification that are not met stand on
signoff/pending with their reasons.

| Figure | Value | Row | Source | Run |
|---|---|---|---|---|
| Sensor at 10 and 90 %RH | 5.000 and 6.500 pF | sensor scaling | bench model | tests/sensor_check.sh, tt |
| Span, mid codes | 0.598 (0.184 to 0.781) | function_typical 0.5 to 0.7 | schematic, kit's cards, trtol 1 | signoff sim signoff/grosc.toml loop --corner tt, twice, same figures |
| Core power, VDDA and VDDL | 1.64 uW at most | power 1.8 uW, stretch 1.2 uW | schematic, kit's cards, trtol 1 | as above |
| b_out changes away from the DCO edge | 0 | R13 | schematic, kit's cards, trtol 1 | as above, both loads |
| Node 1 off its rail at a Cm change | 0.31 mV | R1, R6: 2 mV | schematic, kit's cards, trtol 1 | as above |
| Lock from enable, mid codes | cycle 1 at both loads | startup 64 (trimmed) | schematic, kit's cards, trtol 1 | as above |
| Mean DCO period at 6.5 pF, mid codes | 21.8 us (22.3 ms a conversion) | conversion_time 50 ms (trimmed) | schematic, kit's cards, trtol 1 | as above, first run |
| Node 1 off VSS at the start of each edge, DCO, b_out high, four codes | 2.029 mV at worst (ff, 0.9 V, 70 C, codes 384 and 96), within 1.49 mV elsewhere; missed, on pending | R1: 2 mV | schematic, kit's cards (stand-in cards for five cases that stop), trtol 1 | make review-r1, doc/review_benches.md section 3 |
| Node 1 off VSS at the DCO clock edge, same runs | 3.063 mV at worst (ff, 0.9 V, 70 C, stand-in cards), 2.919 mV on the kit's cards, 2.220 mV at ff; within 0.9 mV at tt and ss; missed, on pending | R6: 2 mV | as above | as above |
| SCO period against the DCO's state | 55.57 ns at worst; missed, on pending | R3: 2 ns | schematic, kit's cards, trtol 1 | make review-r3, doc/review_benches.md section 4 |
| Bias lines after RUN, tt and ff | settled within 0.5 mV 272 to 330 us after RUN; NB 38 to 40 mV and PB 24 to 26 mV peak to peak within a cycle | R25 | schematic, kit's cards, trtol 1 | make review-lines, doc/line_kicks.md |
| Gate-current drop across the lines, ff, 70 C | NB 11.7 to 11.8 mV, PB 2.1 to 2.2 mV (22.8 to 22.9 and 4.6 to 4.7 mV with 2.2 MOhm) | R25 | as above | as above |
| DCO period's dependence on earlier b_out values | 17.2 %FS at tt, 8.6 %FS at ff, 0.062 %FS at most over a whole pattern; missed, on pending | R25: 0.1 %FS | schematic, kit's cards, trtol 1 | make review-pattern PATTERN_CORNERS="tt ff", doc/pattern_memory.md |
| Offset before trim at 5.0 pF, mid codes | -3.33 %FS at tt, +33.29 %FS at ff; -33.3 %FS at ss (duty clipped at 0, stand-in cards) | offset, reported | schematic, kit's cards, trtol 1, 2.2 MOhm lines | tclsh tcl/standin.tcl run trim CORNER -cards kit, doc/trim_corners.md section 4 |
| Co and Cm codes to spare, three process corners | Co 137 and Cm 24 at worst (ff, kit's cards); Co 143 and Cm 25 at ss (stand-in cards) | co_range, cm_range 1 | as above | as above |
| Whole macro at ss and ff, both loads, codes within range | locked, 256 cycles or more, 0 late b_out changes; duty 0.105 and 0.656 at ss (Co 186, Cm 64), 0.191 and 0.797 at ff (Co 373, Cm 105) | R10, R13 | schematic, stand-in cards, trtol 1, 2.2 MOhm lines | tcl/standin.tcl run loop_load, doc/whole_macro_timestep.md section 4 |
| Whole macro at ff, 6.5 pF, Co 364, Cm 111 | locked at cycle 21, duty 0.813, 0 late b_out changes, node 1 1.87 mV off its rail | R10, R13, R6 | schematic, kit's cards, trtol 1, 2.2 MOhm lines | as above, -cards kit, 10 ms |
| Duty error of gear, reltol 1e-4, trtol 1 against reltol 1e-5 | 0.0194 %FS on the stand-in cards; +0.0053 %FS on the kit's cards at 6.5 pF, where the 5.0 pF run stopped | R20: 0.08 %FS | schematic | make review-tran, doc/tran_step.md section 7 |
| Faster settings on the kit's cards (trap, trtol 3) | every one stopped at or after RUN, ring-only and whole macro; none taken | R23 | schematic, kit's cards | as above |
| Bias decoupling | 0 mm2 | 0.02 mm2 | schematic | cells/bias.sch |
| Flip-flop clock to Q, ss 0.9 V 0 C | 3.5 ns (2 ns edges) | dff budget 1 us | schematic, kit's cards | benches/cells/dff_tb.sp |
| Level shifter node beyond the rails | 0.065 V at worst | lshift 0.1 V | schematic, kit's cards | benches/cells/lshift_tb.sp, ten corners |
| Co and Cm carry error, ten corners | 0.46 and 0.19 LSB at worst | banks | schematic, kit's cards | benches/cells/bank_tb.sp |
| Ring-ratio drift from a 27 C trim, codes held, 17 mismatch samples | sigma 0.43 %FS to 0 C and 1.21 %FS to 70 C, worst -2.48 %FS; missed, on pending | R2: 0.40 %FS | schematic, kit's cards, trtol 1, 2.2 MOhm lines | make review-r2, doc/review_benches.md section 10 |
| Offset at 27 C over 19 mismatch samples, mid codes of the typical trim | sigma 5.17 %FS | offset, reported | as above | as above |
| One seed draws one die: SCO period of two runs of sample 5 | 0.874 ns apart at 21.152 us (bound 2.115 ns); sample 6 119.9 ns away | same-die test | schematic, kit's cards, trtol 1, 2.2 MOhm lines | tests/same_die_check.tcl in make test |
| Trimmed macro at tt, 5.0 and 6.5 pF, at 1.1 V 70 C and at 0.9 V 0 C, and 6.5 pF at 0.9 V 70 C | error -0.13 to +2.08 %FS (6.5 pF, 1.1 V, 70 C misses by 0.08 %FS), lock by cycle 24, 17.02 to 23.88 ms a conversion at 6.5 pF | error, startup, conversion_time | schematic, stand-in cards, 2.2 MOhm lines | tcl/standin.tcl run trimmed, doc/trim_corners.md section 5 |
| Cell decks at five crossings of process, passives, supply and temperature | dff and lshift pass at all; tapbuf misses its delay window at all and 30 nA at the two ff crossings; banks miss the 2 mV own step at the two ff crossings | cell decks' own gates | schematic, kit's cards, 2.2 MOhm lines | make crossings, doc/crossings.md |
| Kit's flip-flop stops under slow edges | 2 of 28 (stand-in 0 of 28) | tool rows' case | schematic | make tool-stop |
| Reading at 50 %RH, mid codes | duty 0.465 over 256 of 300 DCO cycles, 5.66 pF, 2440 s wall | none (untrimmed) | schematic, stand-in cards, trtol 1 | make reading |

## 3. Use

The first command runs the macro at the typical corner at 50 %RH with mid
codes and prints the duty and the reading. It runs on the stand-in cards with
trtol 1, because the kit's cards stopped it at 4.78 ms even with trtol 1, and
every figure it prints says so. It takes about 40 minutes on one core. Every
5 s it prints the simulated time and an estimate of the DCO cycles done of
those the run asks for, and at its end the cycles counted and its wall time.
The stand-in copy of the cards goes to build/standin-cards unless
STANDIN_CARDS names another folder. The second command runs the tests.

    make reading
    make test

The test command builds the netlists and runs `tclsh tests/run.tcl`, which
ends with a line `N passed, M failed`. Longer runs are make targets whose
results are recorded in doc/: `make loop-corners` (the whole macro at tt, ss
and ff, both span ends), `make review-r1`, `make review-r3`,
`make review-bias`, `make review-lines`, `make review-pattern`,
`make review-tran`, `make review-r2`, `make crossings`,
`make standin-bound` and `make tool-stop`.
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
the kit's cards carry the macro at tt at both loads, at about five times the
time points, so the loop bench runs with trtol 1. The stop depends on the
path of the integration, not on the circuit, and may come back with another
netlist (doc/whole_macro_timestep.md). The ring-only and trimmed benches,
whose many points CI could not hold at that cost, keep the default and
stand on the pending list as tool rows.

The loop bench (benches/loop.tcl) is a command bench. It starts the two
loads, 5.0 pF to 6.2 ms and 6.5 pF to 6.5 ms, as two one-thread ngspice
processes side by side, each in its own folder, and fails when either run
fails. Its wall time is that of one load, about 290 DCO cycles at 7 to
8 CPU-s each. Faster integration settings were compared by the duty error
they cause (doc/tran_step.md section 7). Trap and trtol 3 stopped the kit's
cards at or after RUN, so the bench keeps gear, reltol 1e-4 and trtol 1.

CI (.ci/run) builds the netlists, runs the tests beside the sign-off, runs
`signoff run` whole on each configuration in signoff/ and prints
signoff/pending. Its wall time and the CPU of the runs are recorded below
from the runs that made them. The CPU figures come from ngspice's own
timing of the named runs, on this machine while other runs shared its
eight cores.

| Run | Figure | Source |
|---|---|---|
| whole CI run, clean clone of commit 3570f14, HOME an empty folder | 2187 s wall (36 minutes), SIGNOFF OPEN, make test 368 passed, 0 failed, planted fault caught; loop bench span 0.598, 1.64 uW, 0 late b_out changes | 8 cores, no other runs on the machine |
| whole CI run, clean clone of commit e713da8, HOME an empty folder | 2267 s wall (38 minutes), SIGNOFF OPEN, make test 368 passed, 0 failed, planted fault caught; loop bench span 0.598, 1.64 uW, 0 late b_out changes, 7.5 CPU-s per DCO cycle | 8 cores, no other runs on the machine |
| loop bench in the run of 3570f14 | 2063 s wall from its start, 2003 and 1993 CPU-s for the two loads, 7.2 CPU-s per DCO cycle | kit's cards, tt, trtol 1, 1 MOhm lines |
| sign-off loop bench alone, `signoff sim signoff/grosc.toml loop --corner tt`, stops 6.2 and 6.5 ms | 2350 s wall, 2296 and 2287 CPU-s, 8.0 CPU-s per DCO cycle, 6.15 ms CPU a time point | kit's cards, tt, trtol 1, 1 MOhm lines, four to six other runs on the machine |
| earlier CI runs, the two loads one after the other and a stand-in loop bench beside them | 3369 to 4479 s wall (56 to 75 minutes) | clean clones of 9ee8bcb and earlier, 2.2 MOhm lines |
| ring-only characterisation of one trim point, windows after the lines settle (1.75 ms a run) | 535 s on the stand-in cards, 840 s on the kit's cards with trtol 1 | tt, tclsh tcl/standin.tcl run trim tt, doc/trim_corners.md section 4 |
| one trimmed point, estimated from the whole-macro run and the 208 s characterisation of that time | about 47 CPU-minutes (aim 2.5, ceiling 6) | doc/tran_step.md section 6 |
