# Review benches of the rings and the bias

## 1. Design

These benches cover the findings R1, R2, R3, R6 and R12 of the design review.
Each runs the rings and the bias of grosc_core without the flip-flop and
the level shifters, and holds or drives b_out from the bench. They are Tcl
scripts that write plain ngspice decks, run them two at a time with one
thread each, and read the waveforms with the measurements of tcl/review.tcl,
which tests/test_review.tcl tests. Every figure here comes from the
schematic, and each names its card set.

The decks share one fixture. The supply comes through 10 Ohm with 1 nF,
IBIAS is 300 nA from a 1.2 V source with 1 GOhm across it, EN rises at
10 us, and EN, the codes and b_out come through 10 kOhm, EN and the codes
at VDDL levels. The SCO's node 1 and the rings' node 1 in the two-ring
deck carry a plain capacitor as the sensor. The integration is gear with
reltol 1e-4, trtol 1 and a 2 us step cap (`tran 1u STOP 0 2u`), with the
default vntol and abstol. ngspice's default trtol of 7 stops most of these
decks on the kit's cards at or just after RUN (note on the whole-macro
timestep stop), and trtol 1 carries them at about five times the time
points. Section 7 shows what the default trtol does to the two-ring runs.

Two variants of grosc_core are used. grosc_core itself serves the DCO ring
bench. The other benches use grosc_core_split, which the bench derives
from grosc_core's own text at run time: RUNB is brought out, the DCO's RUN
and RUNB go to pins of their own so that the bench can hold the DCO in
reset, and each ring's supply pin goes to a source of its own through
10 Ohm, so that each ring's current reads apart. With the pins tied back it
is grosc_core element for element. The two-ring bench instantiates the bias
and two `ring` subcircuits, ring A on the SCO's lines and ring B on the
DCO's, each node 1 with a plain capacitor and the 30 fF of wire that
grosc_core gives it, and each line with grosc_core's 50 fF of wire.

Each bench copies the netlists of the cells and the SPICE levels to its run
folder at its start and prints their checksums, so that all its runs
simulate one netlist. REVIEW_NETLIST names an earlier copy to run instead.
A run that stops with "Timestep too small" is reported with its time and
the element that ngspice names. The DCO ring bench and the bias bench run
such a case again on the stand-in cards and label its figures so, and the
R3 and bound benches leave it out, because their comparisons hold only
within one card set. The make targets are listed below.

| Command | Bench | Runs |
|---|---|---|
| `make review-r1` | benches/r1_ring.tcl | DCO at four codes with b_out high, five corners |
| `make review-r3` | benches/r3_coupling.tcl | parts a, b and c of sections 4 to 6, kit's cards |
| `make review-bias` | benches/bias_lines.tcl | bias line offsets at 0, 27 and 70 C |
| `make standin-bound` | benches/standin_bound.tcl | kit's cards against stand-in cards (note on the error bound of the stand-in cards) |

The options of the benches are listed below.

| Variable | Default | Meaning |
|---|---|---|
| REVIEW_JOBS | 2 | ngspice runs at a time |
| REVIEW_TRTOL | 1 | trtol of every deck |
| REVIEW_NETLIST | none | folder of an earlier netlist copy to run instead of the project's |
| REVIEW_CARDS | kit | card sets of the R3 bench, kit and standin |
| STANDIN_CARDS | /tmp/grosc-standin-cards | folder of the stand-in copy, one for each bench that runs at once |

## 2. Netlists

The recorded runs of sections 3 to 6, 8 and 10 simulate the netlists listed below,
those of the project when the runs were made. The bias raises RUN about
0.21 ms after EN at tt and opens the line bypass about 0.17 ms later, and
stage_load has k = 6 (note on the core cells).

| File | md5, first eight digits |
|---|---|
| stage.spice | e6d397fb |
| stage_load.spice | 9e2ec9ad |
| bias.spice | ed7ea96b |
| cobank.spice | 95cc9f64 |
| cmbank.spice | 9aa4b4a2 |
| tapbuf.spice | 90133633 |
| ring.spice | ae2b1370 |
| grosc_core.spice | b699c71b |

The bank schematics have since drawn each bit as units of the bit 0 size
(cobank.spice b181f5fc, cmbank.spice 2b0d8276), which moves each bit's nominal
value by less than 0.1 % (capacitor bank layout, section 5); none of the
runs here was repeated on them.

Section 7 also records runs on an earlier copy, in which the bias raised
RUN at about 0.31 ms and released the bypass with it (bias.spice 9afcc2dc,
cmbank.spice a76000a3, the rest as above).

## 3. R1 and R6: the DCO ring bench

`make review-r1` runs grosc_core with the DCO's b_out held high through
10 kOhm, the SCO at 5.75 pF, and the codes Co and Cm at 511 and 127, 384
and 96, 256 and 64, and 128 and 32, equal steps of load from the top of
both banks, at five corners: tt (1.0 V, 27 C), ss (0.9 V, 0 C), ff (1.1 V,
70 C), ss_high (ss, 1.1 V, 0 C) and ff_low (ff, 0.9 V, 70 C), each with the
capacitor corner of its process. The window holds five DCO periods from
350 us after RUN. For node 1 it prints the worst, over the window, of its
lowest point before each rising edge (R1) and of its value at each rising
DCO clock edge, where b_out changes and Cm switches in the loop (R6), both
from VSS. The run below was made with REVIEW_JOBS=4. Every case ran first
on the kit's cards; 14 of the 20 ran to their end, in 103 to 171 s of CPU.
The six at ss and ss_high with the top or bottom codes at 0.9 V, and all
four at ss_high, stopped at RUN: at 338.22 us (ss) and 368.83 us (ss_high),
node vdda, after 4 s of CPU each. Those six ran again on the stand-in cards,
in 165 to 180 s each, and are marked below.

| Corner | Co | Cm | Period | Spread | Node 1 at edge start | Node 1 at clock edge | Cards |
|---|---|---|---|---|---|---|---|
| tt | 511 | 127 | 23.9222 us | 192.6 ns | -0.154 mV | 0.760 mV | kit |
| tt | 384 | 96 | 23.4552 us | 153.6 ns | -0.214 mV | 0.520 mV | kit |
| tt | 256 | 64 | 22.9368 us | 164.6 ns | -0.247 mV | 0.372 mV | kit |
| tt | 128 | 32 | 22.5218 us | 68.1 ns | -0.293 mV | 0.272 mV | kit |
| ss | 511 | 127 | 19.2694 us | 54.6 ns | 0.186 mV | 0.661 mV | stand-in |
| ss | 384 | 96 | 19.9359 us | 26.7 ns | 0.078 mV | 0.304 mV | kit |
| ss | 256 | 64 | 19.5098 us | 27.0 ns | -0.166 mV | 0.115 mV | kit |
| ss | 128 | 32 | 18.0583 us | 47.0 ns | -0.359 mV | -0.018 mV | stand-in |
| ff | 511 | 127 | 33.6381 us | 245.8 ns | 1.125 mV | 2.028 mV | kit |
| ff | 384 | 96 | 32.9850 us | 161.9 ns | 1.319 mV | 2.145 mV | kit |
| ff | 256 | 64 | 32.2640 us | 202.9 ns | 1.199 mV | 1.972 mV | kit |
| ff | 128 | 32 | 31.5532 us | 231.1 ns | 1.150 mV | 1.929 mV | kit |
| ss_high | 511 | 127 | 25.5200 us | 55.8 ns | -0.567 mV | 0.017 mV | stand-in |
| ss_high | 384 | 96 | 25.0825 us | 35.4 ns | -0.608 mV | -0.074 mV | stand-in |
| ss_high | 256 | 64 | 24.4096 us | 92.5 ns | -0.715 mV | -0.164 mV | stand-in |
| ss_high | 128 | 32 | 24.4474 us | 373.6 ns | -0.740 mV | -0.120 mV | stand-in |
| ff_low | 511 | 127 | 25.1277 us | 104.3 ns | 1.667 mV | 2.887 mV | kit |
| ff_low | 384 | 96 | 24.5872 us | 108.0 ns | 1.752 mV | 2.750 mV | kit |
| ff_low | 256 | 64 | 24.0395 us | 112.4 ns | 1.596 mV | 2.438 mV | kit |
| ff_low | 128 | 32 | 23.5232 us | 77.7 ns | 1.375 mV | 2.110 mV | kit |

R1: node 1 starts every rising edge within 1.76 mV of VSS at every corner
and code, against 2 mV, so the triode tail that the review found at
10 mV with k = 3 is gone with k = 6. The worst is ff_low, ff at 0.9 V and
70 C, as the review predicted.

R6: at the clock edge node 1 is up to 2.887 mV from VSS at ff_low and
2.145 mV at ff, against 2 mV. It misses at ff_low at all four codes and at
ff at the top three codes; tt and ss are within 0.8 mV. The clock edge
comes from the tap, so node 1 is still on its tail when Cm would switch,
0.8 to 1.2 mV above its lowest point. By the review's own scaling, 39 mV
giving a bow of 0.56 % FS, 2.9 mV gives about 0.04 % FS. The miss stands on
signoff/pending as the row r6_clock_rail with its best figure; the
attempts so far are k = 4 (2.7 mV at tt, before the stacks) and k = 6.

The period against load is fitted to a line over the four codes where all
four ran on one card set:

| Corner | Cards | Step per code group | Bow from the line |
|---|---|---|---|
| tt | kit | 0.4720 us | -36.21 ns, 2.56 % of the span |
| ff | kit | 0.6976 us | +26.14 ns, 1.25 % of the span |
| ff_low | kit | 0.5361 us | -11.82 ns, 0.74 % of the span |
| ss_high | stand-in | 0.3890 us | -260.74 ns, 22.3 % of the span |
| ss | mixed card sets | no fit | |

The spread of the periods within each five-period window is 27 to 374 ns,
as large as the bows, so the periods are still moving 350 us after RUN and
the bow measures that movement, not the linearity of the period against
load: at ss_high the bottom codes give a longer period than the codes
above them. The ring-only characterisation of the trim bench shows the same
slow movement after a b_out step (note on the trim at the process corners).
A longer window from a later start is needed for a linearity figure; it was
not run.

## 4. R3 part a: the SCO against the DCO's state

Part a runs grosc_core_split at tt, 1.0 V and 27 C with codes Co 256 and Cm
64 and the SCO at 5.75 pF, four times: with the DCO held in reset by its
own RUN pins, and with the DCO running and b_out held low, toggled and
held high. A DCO that starts at RUN pulls the shared diode while its lines
settle and moves the SCO's period by some 200 ns at first, so the window
opens 1.2 ms after RUN and spans 17 SCO periods, one beat of the SCO
against the DCO with b_out low, so that every phase of the DCO's kicks
falls in it. The toggled b_out comes from a pulse source through 10 kOhm
whose half period, 22.202 us, is the mean of the two held DCO periods. It
starts at 0.36 ms, after RUN, and it is not locked to the DCO's edges, so
Cm switches at every phase of node 1, a harder case than the loop's. All
four runs ran to their end on the kit's cards. The figures are listed
below, the worst cycle being the largest difference of one SCO period from
the same period with the DCO stopped.

| DCO | DCO period | SCO period | Against stopped | Worst cycle |
|---|---|---|---|---|
| stopped | | 22.11659 us | | |
| running, b_out low | 21.2766 us | 22.16424 us | +47.65 ns | 49.80 ns |
| running, b_out toggled | 22.1991 us | 22.16065 us | +44.06 ns | 49.30 ns |
| running, b_out high | 23.1268 us | 22.15956 us | +42.98 ns | 48.06 ns |

The four SCO periods differ by up to 47.65 ns against the limit of 2 ns,
so part a fails. The largest part is a steady shift. A DCO held in reset
draws a different gate current from its lines than a running one, and the
difference reaches the SCO through the shared diode, which the SCO's line
follows through its 2 MOhm. The three running cases still differ by up to
4.68 ns, 0.021 % of the period, with b_out low against b_out high. By the
architecture's rule that 1 % FS is a ratio error of 0.07 %, that is
0.30 % FS between the two ends of the duty. It is a steady effect of the
DCO's switching pattern on its lines' gate current, and the worst single
cycle stays within about 5 ns of the mean shift, so no phase of the DCO's
kicks moves the SCO by more than a few ns. On the stand-in cards, which
carry no gate current, the steady shift nearly vanishes (section 7).

## 5. R3 part b: two free-running rings

Part b runs the bias and two rings at tt, 1.0 V and 27 C, ring A at
5.75 pF and ring B at 5.75 pF plus 0, 2, 5, 10, 20 and 40 fF, both released
by RUN, on the kit's cards. The beat is the slope of ring B's phase behind
ring A over 36 periods of ring A from 100 us after RUN, fitted over the
paired rising tap edges. The expected beat is each ring's own slope times
the extra load, the slope coming from four runs of one ring alone at
5.75 and 5.79 pF with the other held in reset over the same window: 0.8247
ns/fF for ring A and 0.8261 ns/fF for ring B. One 2 fF pair also runs 130
periods. All 11 runs ran to their end. The figures are listed below, with
the beat over each third of the window and the phase at its start.

| Extra on ring B | Beat | Expected, ring B's slope | Ratio | Phase at start | Thirds, ns/cycle (phase, ns) |
|---|---|---|---|---|---|
| 0 | 0.000 ns/cycle | 0 | | 0.00 ns | 0.00 (0), 0.00 (0), 0.00 (0) |
| 2 fF | 1.531 ns/cycle | 1.652 | 0.927 | 6.82 ns | 2.03 (7), 1.43 (29), 1.26 (46) |
| 5 fF | 3.871 ns/cycle | 4.130 | 0.937 | 17.08 ns | 5.24 (17), 3.55 (75), 3.20 (118) |
| 10 fF | 7.642 ns/cycle | 8.261 | 0.925 | 34.59 ns | 10.39 (35), 6.92 (149), 6.37 (233) |
| 20 fF | 16.100 ns/cycle | 16.522 | 0.974 | 69.31 ns | 20.87 (69), 14.71 (299), 14.52 (476) |
| 40 fF | 33.760 ns/cycle | 33.044 | 1.022 | 138.60 ns | 43.43 (139), 31.56 (617), 28.81 (996) |
| 2 fF, 130 periods | 1.162 ns/cycle | 1.652 | 0.703 | 6.82 ns | 1.46 (7), 1.14 (70), 0.99 (119) |

The 2 fF pair drifts at 1.531 ns a cycle against 1.652 expected, within
the stated tolerance of 0.2 ns a cycle plus 10 % (0.365 ns), so it does not
lock. The pairs identical to within 0 fF stay in phase, as they must. Every
pair's beat falls by about a third from the first to the last third of its
window, in proportion to the extra load and at every phase. That is the
rings' own slope settling as the lines settle after the bypass opens,
about 0.17 ms after RUN, and not a pull between the rings, which would not
scale with the extra load. The long 2 fF run therefore reads low against a
slope taken over the first 36 periods, and section 6 compares it with a
pair that nothing joins.

## 6. R3 part c and the decoupling

Part c runs the long 2 fF pair again with each ring on a bias, an IBIAS
source and a supply of its own, so that only the solver joins the rings.
Both ran to their end on the kit's cards, and their figures are listed
below.

| Pair | Beat over 130 periods | Phase at start | Thirds, ns/cycle (phase, ns) |
|---|---|---|---|
| shared bias | 1.162 ns/cycle | 6.82 ns | 1.46 (7), 1.14 (70), 0.99 (119) |
| a bias of each ring's own | 1.100 ns/cycle | 6.94 ns | 1.36 (7), 1.05 (66), 0.98 (111) |

The pair on the shared bias drifts at least as fast as the pair that
nothing joins, in every third of the window and over phases from 7 to
about 150 ns. Whatever pull the shared bias carries is below the 0.1 ns a
cycle by which the two runs differ, about 0.12 fF of load at 0.825 ns/fF,
so the rings show no lock range down to 2 fF, the smallest step of the
bench. The runs cover phases up to about 150 ns of a 21.7 us period at
2 fF, and up to about 1.1 us at 40 fF, so they do not sample every phase
at a small extra load. Part a samples every phase of the DCO's kicks on
the SCO at about 0.9 us of period difference, and its worst cycle stays
within about 5 ns of its steady shift.

No MIM decoupling on the lines is needed against lock: the lines carry
only the starvers' gates and 50 fF of wire, and the rings drift apart at
2 fF. The b_out dependence of part a, 4.68 ns, is a steady effect of the
gate current through the shared diode, which decoupling on the lines
would not remove.

## 7. The default trtol and the lock of two rings

Before trtol 1 was adopted, the R3 bench ran with ngspice's default trtol
of 7, at reltol 1e-4, on the earlier netlist copy of section 2. Its
figures are recorded here because they show a fault of the integration
that a coupling bench must avoid. On the kit's cards 3 of its 12 part b
runs stopped at RUN (322.51 us, node vdda), and the kit's slope came from
ring A alone at 5.75 pF and ring B alone at 5.79 pF (0.7350 ns/fF, the
rings being one netlist). The stand-in slopes were 0.6423 and 0.6402 ns/fF.
The beat of the pairs, with the beat over each third of the window and the
phase at its start, is listed below.

| Extra on ring B | Cards | Beat | Expected | Thirds, ns/cycle (phase, ns) |
|---|---|---|---|---|
| 2 fF | kit | 0.807 ns/cycle | 1.470 | 0.85 (8), 0.93 (18), 0.70 (28) |
| 5 fF | kit | 1.906 ns/cycle | 3.675 | 2.63 (17), 1.73 (48), 1.42 (70) |
| 10 fF | kit | 3.945 ns/cycle | 7.350 | 5.34 (36), 3.73 (100), 3.03 (144) |
| 40 fF | kit | 29.515 ns/cycle | 29.400 | 26.03 (145), 30.79 (459), 29.80 (827) |
| 2 fF, 130 periods | kit | 0.240 ns/cycle | 1.470 | 0.76 (8), 0.11 (39), 0.04 (44) |
| 2 fF | stand-in | 1.084 ns/cycle | 1.280 | 1.02 (6), 1.14 (19), 1.01 (33) |
| 10 fF | stand-in | 4.807 ns/cycle | 6.402 | 5.41 (34), 4.41 (99), 4.82 (154) |
| 2 fF, 130 periods | stand-in | 0.629 ns/cycle | 1.280 | 1.07 (6), 0.64 (51), 0.21 (78) |

At trtol 7 the 2 fF pair locked on the kit's cards at a phase of about
44 ns and was locking on the stand-in cards at about 80 ns. The same long
2 fF pair was then run with other couplings removed, with the results
below.

| Case | Cards | Settings | Thirds, ns/cycle (phase, ns) |
|---|---|---|---|
| 100 pF of MIM on every line | stand-in | trtol 7 | 1.12 (0), 0.45 (52), -0.18 (71) |
| each ring on a supply of its own | kit | trtol 7 | 0.78 (8), 0.09 (39), -0.00 (44) |
| each ring on a supply of its own | stand-in | trtol 7 | 1.06 (6), 0.64 (51), 0.09 (77) |
| each ring on a bias and supply of its own | stand-in | trtol 7 | 0.64 (1462), -0.01 (1492), -0.00 (1490) |
| each ring on a bias and supply of its own | stand-in | trtol 7, reltol 1e-5 | 1.22 (7), 1.12 (59), 1.09 (107) |
| shared bias | kit | trtol 1 | 1.46 (7), 1.14 (70), 0.99 (119) |
| each ring on a bias and supply of its own | kit | trtol 1 | 1.36 (7), 1.05 (66), 0.98 (111) |

The kit's runs with MIM and with a bias of each ring's own stopped at
738.17 us (node vdda, just after the delayed RUN) and at 295.21 us (node
vdd_a). Two rings on biases and supplies of their own, which nothing in
the circuit joins, locked at trtol 7 just as the pair on the shared bias
did, and they drifted at reltol 1e-5 or at trtol 1. The lock at trtol 7 is
therefore made by the integration. Each ring's edges shorten the time steps
that the other ring's slow ramps are integrated with, so its truncation
error depends on the rings' phase, and at trtol 7 that error is about 1 ns
a cycle, as large as the 2 fF beat. The last two rows are the trtol 1 runs
of the project's netlist, made by hand with the part c case of the bench
before the bench adopted trtol 1. A coupling bench therefore needs trtol 1
or reltol 1e-5.

Part a of the same trtol 7 run, with its window from 1.2 ms after RUN, is
listed below. The stand-in cards show the steady shift of section 4 nearly
gone, 1.6 ns with b_out held, so it is the gate current's. The kit's run
of the earlier netlist gives the same shift as the project's netlist with
trtol 1.

| DCO | Kit cards, against stopped | Stand-in cards, against stopped |
|---|---|---|
| running, b_out low | +47.66 ns | +1.60 ns |
| running, b_out toggled | +47.23 ns | +5.49 ns |
| running, b_out high | +43.76 ns | +1.59 ns |

## 8. Bias line offsets

`make review-bias` runs grosc_core_split at tt and 1.0 V, with codes Co 256
and Cm 64, b_out held low and the SCO at 5.75 pF, once at each of 0, 27
and 70 C, on the kit's cards, whose gate current sets the offsets. An
operating point of a ring oscillator means nothing, so each figure is a
mean over four whole cycles of the ring that the line feeds, from 1.0 ms
after RUN. A line's offset is its voltage minus its diode's: NBS and NBD
against the NMOS diode (IBIAS), PBS and PBD against the PMOS diode node
(xcore.xbias.pdiode). The ring currents are the means of the rings' own
supply sources. The figures are listed below, in mV unless marked. All
three runs ran to their end on the kit's cards, in 330, 327 and 275 s of
CPU.

| Temperature | NBS | NBD | NBS - NBD | PBS | PBD | PBS - PBD | IBIAS | PMOS diode | SCO current | DCO current |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 C | -9.240 | -9.220 | -0.021 | 3.367 | 3.293 | 0.074 | 402.48 | 525.42 | 710.6 nA | 684.0 nA |
| 27 C | -10.437 | -10.551 | 0.114 | 3.308 | 3.416 | -0.108 | 399.95 | 534.36 | 734.0 nA | 709.8 nA |
| 70 C | -12.393 | -12.485 | 0.092 | 3.304 | 3.359 | -0.055 | 394.96 | 552.62 | 781.3 nA | 761.7 nA |

The change of each mean from the four cycles before is listed below, in
mV. It shows how far the means are settled and how far a four-cycle mean
resolves a ring-to-ring difference.

| Temperature | NBS | NBD | NBS - NBD | PBS | PBD | PBS - PBD |
|---|---|---|---|---|---|---|
| 0 C | 0.004 | 0.062 | -0.058 | 0.035 | -0.049 | 0.084 |
| 27 C | 0.094 | -0.032 | 0.126 | -0.063 | 0.160 | -0.223 |
| 70 C | -0.018 | 0.024 | -0.042 | 0.066 | 0.011 | 0.055 |

The gate current of each NMOS line drops it 9.2 mV below its diode at 0 C,
10.4 to 10.6 mV at 27 C and 12.4 to 12.5 mV at 70 C, across 2 MOhm. Each
PMOS line sits 3.3 to 3.4 mV above its diode at every temperature. The
ring-to-ring differences are 0.02 to 0.11 mV on the NMOS lines and 0.05 to
0.11 mV on the PMOS lines, and they move by up to 0.14 mV from 27 C to 0
or 70 C. These figures lie within the 0.06 to 0.22 mV by which the
four-cycle means still move, so the bench resolves the ring-to-ring
difference and its drift to about 0.2 mV, and shows only that both are
below it. The ratio-drift line of the error budget allows a ring-to-ring
threshold drift of about 0.027 mV (e = 2 dVt / Veff = 0.027 % at Veff =
0.2 V), which these runs cannot resolve. A longer window, or the difference
taken over many cycles of both rings, is needed for that.

The SCO and DCO currents differ by 3 %, since the rings carry different
loads on node 1 and draw current for their own switching. The common drop
lowers both currents by about 13 % against the stand-in cards at 27 C (note
on the error bound of the stand-in cards, section 3).

## 9. Stops

With trtol 1, every run of these benches on the kit's cards ran to its end
except the six of section 3 at ss and ss_high, which stopped at RUN, at
338.22 us and 368.83 us, node vdda. The loop's corner runs stop at ss at
the same point (note on the whole-macro timestep stop, section 4), so the
ss stop at RUN is one repeatable case for the ring decks and the macro.

## 10. R2: the ring-ratio sweep

`make review-r2` runs grosc_core at tt and 1.0 V with the SCO at 5.75 pF
and the codes held at Co 245 and Cm 57, the typical die's trim on the
kit's cards at 27 C (note on the trim at the process corners, section 4).
Each of the 20 mismatch samples runs at 0, 27 and 70 C with b_out held
low. The sample is drawn from the mismatch sections of the MOS, resistor
and capacitor cards with the sample's number as the seed, so its three
runs simulate one die. The typical die also runs with b_out held high,
which gives the DCO's step. The bench takes the mean period of each ring
over six cycles from 750 us after RUN, and the duty as (Tsco - Tlow) /
step, with the sample's own Tlow and the typical die's step at that
temperature. The drift is the duty's move from 27 C with the codes held,
in %FS of a 0.6 duty span. It leaves out the loop itself, which would
move b_out with the duty, and the change of the step with the die, both
of second order. The recorded run simulated the netlists of section 2.

A test shows that a seed draws one die. tests/same_die_check.tcl runs
sample 5 twice, with Cm at 57 and at 20 and b_out low so that the code
reaches the SCO only through the shared mirror, and sample 6 once, on the
kit's cards with trtol 1. It passes when the two runs of sample 5 give
mean SCO periods over six cycles within 1e-4 of a period and the run of
sample 6 lies at least ten times that bound away. In the run made by
`make test` the two runs of sample 5 were 0.874 ns apart against a bound
of 2.115 ns at a 21.152 us period, and sample 6 was 119.9 ns away.

The sweep ran with REVIEW_JOBS=4. Of its 66 runs on the kit's cards, 62
ran to their end in 184 to 220 s of CPU each. Four stopped with 'Timestep
too small' at node vdda as RUN rose (sample 4 at 0 C, 402.88 us; sample 14
at 0 and 27 C, 225.92 and 386.34 us; sample 18 at 0 C, 395.63 us) and ran
again on the stand-in cards. Samples 4, 14 and 18 thereby mix the two card
sets, whose periods differ by 13 %, so they are left out of the drift
statistics. The figures are listed below per die, from the table the bench
prints. The offset is the duty at 27 C against the typical die's.

| Die | Duty at 27 C | Offset at 27 C | Drift to 0 C | Drift to 70 C |
|---|---|---|---|---|
| typical | 0.5052 | 0 | +0.45 %FS | -0.39 %FS |
| sample 1 | 0.5061 | +0.14 %FS | -0.32 %FS | +0.37 %FS |
| sample 2 | 0.5333 | +4.68 %FS | -0.04 %FS | +1.09 %FS |
| sample 3 | 0.5219 | +2.78 %FS | -0.32 %FS | +1.91 %FS |
| sample 5 | 0.4557 | -8.25 %FS | +0.16 %FS | -0.80 %FS |
| sample 6 | 0.4915 | -2.29 %FS | +0.96 %FS | -2.10 %FS |
| sample 7 | 0.5066 | +0.23 %FS | -0.11 %FS | +0.59 %FS |
| sample 8 | 0.5192 | +2.32 %FS | +0.09 %FS | +0.93 %FS |
| sample 9 | 0.4988 | -1.07 %FS | +1.16 %FS | -2.48 %FS |
| sample 10 | 0.4364 | -11.48 %FS | +0.51 %FS | -1.39 %FS |
| sample 11 | 0.5167 | +1.91 %FS | +0.02 %FS | -0.58 %FS |
| sample 12 | 0.5027 | -0.42 %FS | +0.15 %FS | +0.52 %FS |
| sample 13 | 0.5475 | +7.05 %FS | +0.33 %FS | +0.61 %FS |
| sample 15 | 0.5514 | +7.69 %FS | -0.39 %FS | -0.39 %FS |
| sample 16 | 0.5384 | +5.53 %FS | +0.36 %FS | +0.58 %FS |
| sample 17 | 0.5122 | +1.17 %FS | +0.20 %FS | -1.37 %FS |
| sample 19 | 0.5248 | +3.26 %FS | -0.32 %FS | +0.09 %FS |
| sample 20 | 0.4553 | -8.32 %FS | +0.17 %FS | -1.34 %FS |

The statistics printed by the bench follow. The drift beyond the typical
die's has the same sigma, because the typical die's drift is one value
subtracted from every sample.

| Figure | 0 C | 27 C | 70 C |
|---|---|---|---|
| offset from the typical die, 19 samples | | mean -0.03 %FS, sigma 5.17 %FS | |
| drift, 17 samples | mean +0.15 %FS, sigma 0.43 %FS, worst +1.16 %FS | | mean -0.22 %FS, sigma 1.21 %FS, worst -2.48 %FS |
| beyond the typical die, mean magnitude plus 3 sigma | 1.59 %FS | | 3.81 %FS |

The window limits what the sweep resolves. The ratio of the two rings'
periods still moves by up to 270 ppm between the first and the second
three cycles of the window, 0.55 %FS of duty, so the mean of a single
point is uncertain by some 0.3 %FS and a drift, the difference of two
points, by some 0.4 %FS. The drift's sigma at 0 C, 0.43 %FS, is of the
order of this resolution. At 70 C the sigma is about three times larger and stands
above it. A straight line through the 17 samples' drift at 70 C against
their offset at 27 C, fitted to the table above, has a slope of 0.12 and a
correlation of 0.54, as the design review's R2 expects from a threshold
mismatch whose effect grows with Veff, but half the variance lies off that
line.

To set the gate current's part apart, eight samples ran again on the
stand-in cards, every point of them and of the typical die, as
`R2_CARDS=standin REVIEW_NETLIST=<copy of the section 2 netlists>
tclsh benches/r2_ratio.tcl 3 6 9 10 17 20 2 5`. All 30 runs reached their
end. The drift to 70 C on the two card sets is listed below.

| Sample | 2 | 3 | 5 | 6 | 9 | 10 | 17 | 20 |
|---|---|---|---|---|---|---|---|---|
| kit's cards | +1.09 | +1.91 | -0.80 | -2.10 | -2.48 | -1.39 | -1.37 | -1.34 |
| stand-in cards | +1.04 | +2.09 | -0.18 | -1.82 | -2.13 | -1.36 | -0.62 | -1.07 |

The drift stays with the gate current off, within 0.75 %FS of the kit's
figure in every sample, so it comes from the devices' own mismatch and not
from the gate current across the 2 MOhm line resistors. The eight samples
on the stand-in cards give a drift sigma of 1.45 %FS at 70 C and 0.50 %FS
at 0 C.

Against the design review's R2, whose line allows 0.40 %FS of ratio drift,
the starvers as drawn give about three times that sigma at 70 C. The
error_mismatch row, each sample trimmed at 27 C and held to 2 %FS at 0 and
70 C, would then be missed by a die beyond about 1.7 sigma of drift
alone. The
miss stands on signoff/pending as r2_ratio_drift. The fallback that the
design review records, the swap of the rings' starver sets halfway
through a conversion, cancels a static ring-to-ring mismatch to first
order and with it its drift; it is not built.
