# Review benches of the rings and the bias

## 1. Design

These benches cover the findings R1, R3, R6 and R12 of the design review.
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
the element that ngspice names, and it is not counted. The make targets
are listed below.

| Command | Bench | Runs |
|---|---|---|
| `make review-r1` | benches/r1_ring.tcl | DCO at four codes with b_out high, five corners, on both card sets |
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

The recorded runs of sections 3 to 6 simulate the netlists listed below,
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

Section 7 also records runs on an earlier copy, in which the bias raised
RUN at about 0.31 ms and released the bypass with it (bias.spice 9afcc2dc,
cmbank.spice a76000a3, the rest as above).

R1_SECTION

R3_SECTIONS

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
or reltol 1e-5, and the part a figures of this run, which
`make review-r3` no longer makes, are not kept.

STOPS_SECTION
