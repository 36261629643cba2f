# Review benches of the rings and the bias

## 1. Design

These benches cover the findings R1, R2, R3, R6, R12 and R25 of the design review.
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
the element that ngspice names. The DCO ring bench, the bias bench and the
line-kick bench run such a case again on the stand-in cards and label its
figures so, and the R3 and bound benches leave it out, because their
comparisons hold only within one card set. The commands are listed below.

| Command | Bench | Runs |
|---|---|---|
| `make review-r1` | benches/r1_ring.tcl | DCO at four codes with b_out high, five corners |
| `make review-r3` | benches/r3_coupling.tcl | parts a, b and c of sections 4 to 6, kit's cards |
| `make review-bias` | benches/bias_lines.tcl | bias line offsets at 0, 27 and 70 C |
| `make review-lines` | benches/line_kicks.tcl | line kicks and settling after RUN at tt and ff (note on bias line kicks and settling after RUN) |
| `make standin-bound` | benches/standin_bound.tcl | kit's cards against stand-in cards (note on the error bound of the stand-in cards) |

The options of the benches are listed below.

| Variable | Default | Meaning |
|---|---|---|
| REVIEW_JOBS | 2 | ngspice runs at a time |
| REVIEW_TRTOL | 1 | trtol of every deck |
| REVIEW_NETLIST | none | folder of an earlier netlist copy to run instead of the project's |
| REVIEW_CARDS | kit | card sets of the R3 bench, kit and standin |
| STANDIN_CARDS | build/standin-cards | folder of the stand-in copy, one for each bench that runs at once |

## 2. Netlists

The recorded runs simulate one of the two netlist sets listed below. The
runs of sections 3 to 6 and 8 use the 1 MOhm set, the project's netlists
since each ring's line resistors became rhigh 0.5/312 um (about 1.0 MOhm
at 27 C). The run of section 10 and the figures marked 2.2 MOhm use the
earlier set, whose line resistors were rhigh 0.5/676 um. In both the bias
raises RUN about 0.21 ms after EN at tt and opens the line bypass about
0.17 ms later, and stage_load has k = 6 (note on the core cells).

| File | 1 MOhm set, md5 | 2.2 MOhm set, md5 |
|---|---|---|
| stage.spice | e6d397fb | e6d397fb |
| stage_load.spice | 9e2ec9ad | 9e2ec9ad |
| bias.spice | 01b658e1 | ed7ea96b |
| cobank.spice | b181f5fc | 95cc9f64 |
| cmbank.spice | 2b0d8276 | 9aa4b4a2 |
| tapbuf.spice | 90133633 | 90133633 |
| ring.spice | ae2b1370 | ae2b1370 |
| grosc_core.spice | b699c71b | b699c71b |

The banks of the 1 MOhm set draw each bit as units of the bit 0 size,
which moves each bit's nominal value by less than 0.1 % (capacitor bank
layout, section 5), so the two sets differ in the line resistors and, to
that extent, in the banks.

Section 7 also records runs on an earlier copy, in which the bias raised
RUN at about 0.31 ms and released the bypass with it (bias.spice 9afcc2dc,
cmbank.spice a76000a3, the rest as in the 2.2 MOhm set).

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
from VSS.

The run below simulated the 1 MOhm set of section 2 with REVIEW_JOBS=1.
Every case ran first on the kit's cards, and 15 of the 20 ran to their
end, in 126 to 256 s of CPU. Five stopped with 'Timestep too small' at
node vdda: ss at the top three codes at 338.44 us, ss_high at 384 and 96 at
369.24 us, each after 4 to 7 s of CPU, and ff_low at 256 and 64 at
278.07 us after 29 s. Those five ran again on the stand-in cards, in 174 to
232 s each, and are marked below.

| Corner | Co | Cm | Period | Spread | Node 1 at edge start | Node 1 at clock edge | Cards |
|---|---|---|---|---|---|---|---|
| tt | 511 | 127 | 23.1318 us | 42.2 ns | 0.069 mV | 0.897 mV | kit |
| tt | 384 | 96 | 22.6618 us | 20.1 ns | -0.107 mV | 0.584 mV | kit |
| tt | 256 | 64 | 22.1663 us | 43.1 ns | -0.134 mV | 0.496 mV | kit |
| tt | 128 | 32 | 21.6881 us | 19.6 ns | -0.151 mV | 0.275 mV | kit |
| ss | 511 | 127 | 19.1843 us | 24.9 ns | 0.216 mV | 0.711 mV | stand-in |
| ss | 384 | 96 | 18.7868 us | 17.1 ns | 0.166 mV | 0.460 mV | stand-in |
| ss | 256 | 64 | 18.3803 us | 17.3 ns | -0.071 mV | 0.192 mV | stand-in |
| ss | 128 | 32 | 18.6852 us | 13.1 ns | -0.343 mV | 0.073 mV | kit |
| ff | 511 | 127 | 31.5870 us | 73.2 ns | 1.132 mV | 2.129 mV | kit |
| ff | 384 | 96 | 30.9249 us | 37.8 ns | 1.490 mV | 2.220 mV | kit |
| ff | 256 | 64 | 30.2432 us | 53.7 ns | 1.273 mV | 1.968 mV | kit |
| ff | 128 | 32 | 29.5867 us | 51.0 ns | 0.998 mV | 1.676 mV | kit |
| ss_high | 511 | 127 | 26.5328 us | 44.1 ns | -0.505 mV | 0.113 mV | kit |
| ss_high | 384 | 96 | 25.0541 us | 8.5 ns | -0.597 mV | -0.022 mV | stand-in |
| ss_high | 256 | 64 | 25.4448 us | 107.5 ns | -0.628 mV | -0.066 mV | kit |
| ss_high | 128 | 32 | 24.9032 us | 62.8 ns | -0.703 mV | -0.066 mV | kit |
| ff_low | 511 | 127 | 23.6132 us | 10.6 ns | 1.806 mV | 2.816 mV | kit |
| ff_low | 384 | 96 | 23.0945 us | 14.9 ns | 2.029 mV | 2.919 mV | kit |
| ff_low | 256 | 64 | 17.0901 us | 3.0 ns | 1.910 mV | 3.063 mV | stand-in |
| ff_low | 128 | 32 | 22.0822 us | 17.0 ns | 1.319 mV | 1.976 mV | kit |

The worst of each corner is set against the run on the 2.2 MOhm set below.
That run was made with REVIEW_JOBS=4; 14 of its 20 cases ran to their end
on the kit's cards in 103 to 171 s of CPU, and six at ss and ss_high that
stopped at RUN (338.22 us and 368.83 us, node vdda) ran on the stand-in
cards.

| Corner | Edge start, 1 MOhm | Edge start, 2.2 MOhm | Clock edge, 1 MOhm | Clock edge, 2.2 MOhm |
|---|---|---|---|---|
| tt | -0.151 mV | -0.293 mV | 0.897 mV | 0.760 mV |
| ss | -0.343 mV | -0.359 mV | 0.711 mV (stand-in) | 0.661 mV (stand-in) |
| ff | 1.490 mV | 1.319 mV | 2.220 mV | 2.145 mV |
| ss_high | -0.703 mV | -0.740 mV (stand-in) | 0.113 mV | -0.164 mV (stand-in) |
| ff_low | 2.029 mV | 1.752 mV | 3.063 mV (stand-in), 2.919 mV on the kit's cards | 2.887 mV |

R1: with 1 MOhm node 1 starts every rising edge within 0.71 mV of VSS at
tt, ss and ss_high and within 1.49 mV at ff, but at ff_low it starts
2.029 mV from VSS at 384 and 96 on the kit's cards, 0.029 mV over the
2 mV, and 1.910 mV at 256 and 64 on the stand-in cards. The bench prints
this case as a miss and exits with status 1. With the gate-current drop
halved the DCO runs about 6 % faster at ff and ff_low than with 2.2 MOhm,
and node 1 starts its edges 0.1 to 0.3 mV further from VSS there. The
worst with 2.2 MOhm was 1.752 mV, also at ff_low. The miss is new and is
not yet on signoff/pending.

R6: at the clock edge node 1 is within 0.9 mV of VSS at tt, ss and
ss_high. It misses the 2 mV at ff by 0.129 mV (511 and 127) and 0.220 mV
(384 and 96), and at ff_low by 0.816 mV (511 and 127), 0.919 mV (384 and
96, kit's cards) and 1.063 mV (256 and 64, stand-in cards); the lowest
codes are within it at both corners (1.676 and 1.976 mV). The clock edge
comes from the tap, so node 1 is still on its tail when Cm would switch,
0.4 to 1.2 mV above its lowest point. By the review's own scaling, 39 mV
giving a bow of 0.56 % FS, 3.1 mV gives about 0.04 % FS. The miss stands
on signoff/pending as the row r6_clock_rail with its best figure; the
attempts so far are k = 4 (2.7 mV at tt, before the stacks) and k = 6.

The period against load is fitted to a line over the four codes where all
four ran on one card set:

| Corner | Cards | Step per code group | Bow from the line | 2.2 MOhm run |
|---|---|---|---|---|
| tt | kit | 0.4827 us | +8.47 ns, 0.585 % of the span | -36.21 ns, 2.56 % |
| ff | kit | 0.6683 us | -8.09 ns, 0.403 % of the span | +26.14 ns, 1.25 % |
| ss, ss_high, ff_low | mixed card sets | no fit | | |

The spread of the periods within each five-period window is 3 to 108 ns
with 1 MOhm, against 27 to 374 ns with 2.2 MOhm, as the lines settle
sooner (note on bias line kicks and settling after RUN, section 6). At tt
and ff the spreads, 20 to 73 ns, are still larger than the bows, so the
window does not resolve the linearity of the period against load: a bow
of 8 ns is within the movement of the periods in the window. A longer window from a later start is needed for a linearity
figure; it was not run.

## 4. R3 part a: the SCO against the DCO's state

Part a runs grosc_core_split at tt, 1.0 V and 27 C with codes Co 256 and Cm
64 and the SCO at 5.75 pF, four times: with the DCO held in reset by its
own RUN pins, and with the DCO running and b_out held low, toggled and
held high. A DCO that starts at RUN pulls the shared diode while its lines
settle and moves the SCO's period by some 200 ns at first, so the window
opens 1.2 ms after RUN and spans 17 SCO periods. The SCO slips by about
0.85 us a cycle against the DCO with b_out low, a whole DCO period in about
24 SCO periods, so the window meets about 70 % of the phases of the DCO's
kicks. The toggled b_out comes from a pulse source through 10 kOhm whose
half period, 21.312 us, is the mean of the two held DCO periods. It starts
at 0.36 ms, after RUN, and it is not locked to the DCO's edges, so Cm
switches at every phase of node 1, a harder case than the loop's.

The run on the 1 MOhm set of section 2 is listed below, the worst cycle
being the largest difference of one SCO period from the same period with
the DCO stopped. All four runs ran to their end on the kit's cards, in
344 to 470 s of CPU.

| DCO | DCO period | SCO period | Against stopped | Worst cycle |
|---|---|---|---|---|
| stopped | | 21.22059 us | | |
| running, b_out low | 20.4226 us | 21.27617 us | +55.57 ns | 64.06 ns |
| running, b_out toggled | 21.3054 us | 21.27004 us | +49.45 ns | 62.37 ns |
| running, b_out high | 22.2016 us | 21.27213 us | +51.54 ns | 60.34 ns |

The run on the 2.2 MOhm set gave the figures below.

| DCO | DCO period | SCO period | Against stopped | Worst cycle |
|---|---|---|---|---|
| stopped | | 22.11659 us | | |
| running, b_out low | 21.2766 us | 22.16424 us | +47.65 ns | 49.80 ns |
| running, b_out toggled | 22.1991 us | 22.16065 us | +44.06 ns | 49.30 ns |
| running, b_out high | 23.1268 us | 22.15956 us | +42.98 ns | 48.06 ns |

With 1 MOhm the four SCO periods differ by up to 55.57 ns against the limit
of 2 ns, so part a fails, by more than with 2.2 MOhm (47.65 ns). The
largest part is a steady shift. A DCO held in reset draws a different gate
current from its lines than a running one, and the difference reaches the
SCO through the shared diode, which the SCO's line follows through its
resistor. On the stand-in cards, which carry no gate current, the steady
shift nearly vanished with 2.2 MOhm (section 7); that comparison was not
repeated with 1 MOhm.

The three running cases differ by up to 6.12 ns (b_out low against
toggled) and by 4.03 ns with b_out low against b_out high, against 4.68 ns
with 2.2 MOhm. The larger, 0.029 % of the period, is about 0.41 % FS by the
architecture's rule that 1 % FS is a ratio error of 0.07 %. The worst
single cycle lies up to 8.5 ns from the mean shift with b_out held and
12.9 ns with b_out toggled, against about 5 ns with 2.2 MOhm, so the
DCO's kicks now move single SCO periods by about twice as much. This
follows the larger kicks on the shared diode nodes with 1 MOhm (note on
bias line kicks and settling after RUN, section 6).

## 5. R3 part b: two free-running rings

Part b runs the bias and two rings at tt, 1.0 V and 27 C, ring A at
5.75 pF and ring B at 5.75 pF plus 0, 2, 5, 10, 20 and 40 fF, both released
by RUN, on the kit's cards. The beat is the slope of ring B's phase behind
ring A over 36 periods of ring A from 100 us after RUN, fitted over the
paired rising tap edges. The expected beat is each ring's own slope times
the extra load, the slope coming from four runs of one ring alone at
5.75 and 5.79 pF with the other held in reset over the same window. One
2 fF pair also runs 130 periods.

On the 1 MOhm set the slopes are 0.7480 ns/fF for ring A and 0.7512 ns/fF
for ring B, at a period of 21.082 us alone (0.8247 and 0.8261 ns/fF with
2.2 MOhm). All 11 runs ran to their end, in 173 to 271 s of CPU, and 669 s
for the long pair. The figures are listed below, with the beat over each
third of the window and the phase at its start.

| Extra on ring B | Beat | Expected, ring B's slope | Ratio | Phase at start | Thirds, ns/cycle (phase, ns) |
|---|---|---|---|---|---|
| 0 | 0.000 ns/cycle | 0 | | 0.00 ns | 0.00 (0), 0.00 (0), 0.00 (0) |
| 2 fF | 1.451 ns/cycle | 1.502 | 0.966 | 6.90 ns | 1.68 (7), 1.40 (26), 1.36 (43) |
| 5 fF | 3.557 ns/cycle | 3.756 | 0.947 | 17.27 ns | 4.26 (17), 3.38 (65), 3.34 (106) |
| 10 fF | 7.136 ns/cycle | 7.512 | 0.950 | 34.89 ns | 8.50 (35), 6.87 (130), 6.54 (213) |
| 20 fF | 14.622 ns/cycle | 15.024 | 0.973 | 69.86 ns | 17.02 (70), 13.93 (261), 14.22 (428) |
| 40 fF | 29.751 ns/cycle | 30.047 | 0.990 | 139.89 ns | 34.58 (140), 28.85 (528), 27.66 (873) |
| 2 fF, 130 periods | 1.233 ns/cycle | 1.502 | 0.821 | 6.90 ns | 1.43 (7), 1.19 (68), 1.15 (120) |

The 2 fF pair drifts at 1.451 ns a cycle against 1.502 expected, within
the stated tolerance of 0.2 ns a cycle plus 10 % (0.350 ns), so it does not
lock. The pair identical to within 0 fF stays in phase, as it must. Every
pair's beat falls by 16 to 23 % from the first to the last third of its
window, in proportion to the extra load and at every phase, against about
a third with 2.2 MOhm (2 fF: 2.03, 1.43 and 1.26 ns/cycle). That is the
rings' own slope settling as the lines settle after the bypass opens,
about 0.17 ms after RUN, and not a pull between the rings, which would not
scale with the extra load; the 1 MOhm lines settle sooner. The long 2 fF
run therefore reads low against a slope taken over the first 36 periods,
and section 6 compares it with a pair that nothing joins.

## 6. R3 part c and the decoupling

Part c runs the long 2 fF pair again with each ring on a bias, an IBIAS
source and a supply of its own, so that only the solver joins the rings.
Both ran to their end on the kit's cards (the apart pair in 906 s of CPU),
and their figures are listed below with those of the 2.2 MOhm set.

| Pair | Lines | Beat over 130 periods | Phase at start | Thirds, ns/cycle (phase, ns) |
|---|---|---|---|---|
| shared bias | 1 MOhm | 1.233 ns/cycle | 6.90 ns | 1.43 (7), 1.19 (68), 1.15 (120) |
| a bias of each ring's own | 1 MOhm | 1.163 ns/cycle | 6.94 ns | 1.33 (7), 1.16 (65), 0.98 (114) |
| shared bias | 2.2 MOhm | 1.162 ns/cycle | 6.82 ns | 1.46 (7), 1.14 (70), 0.99 (119) |
| a bias of each ring's own | 2.2 MOhm | 1.100 ns/cycle | 6.94 ns | 1.36 (7), 1.05 (66), 0.98 (111) |

With either resistor the pair on the shared bias drifts at least as fast
as the pair that nothing joins, in every third of the window and over
phases from 7 to about 170 ns. Whatever pull the shared bias carries is
below the 0.07 ns a cycle by which the two 1 MOhm runs differ, about
0.1 fF of load at 0.75 ns/fF, so the rings show no lock range down to
2 fF, the smallest step of the bench. The runs cover phases up to about
170 ns of a 21.1 us period at 2 fF, and up to about 1.1 us at 40 fF, so
they do not sample every phase at a small extra load. Part a samples about
70 % of the phases of the DCO's kicks on the SCO, and its worst cycle lies
within 13 ns of its steady shift.

No MIM decoupling on the lines is needed against lock: the lines carry
only the starvers' gates and 50 fF of wire, and the rings drift apart at
2 fF. The b_out dependence of part a, up to 6.12 ns, and its steady shift
are effects of the gate current and the kicks through the shared diode,
which decoupling on the lines would not remove.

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
of the 2.2 MOhm set, made by hand with the part c case of the bench
before the bench adopted trtol 1. A coupling bench therefore needs trtol 1
or reltol 1e-5.

Part a of the same trtol 7 run, with its window from 1.2 ms after RUN, is
listed below. The stand-in cards show the steady shift of section 4 nearly
gone, 1.6 ns with b_out held, so it is the gate current's. The kit's run
of the earlier netlist gives the same shift as the 2.2 MOhm set with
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
supply sources. The run on the 1 MOhm lines of section 2 is listed below,
in mV unless marked. All three runs ran to their end on the kit's cards,
in 366, 372 and 349 s of CPU.

| Temperature | NBS | NBD | NBS - NBD | PBS | PBD | PBS - PBD | IBIAS | PMOS diode | SCO current | DCO current |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 C | -4.511 | -4.464 | -0.047 | 1.707 | 1.580 | 0.128 | 402.34 | 525.52 | 736.6 nA | 708.6 nA |
| 27 C | -5.059 | -5.199 | 0.140 | 1.516 | 1.633 | -0.117 | 399.68 | 534.63 | 760.7 nA | 735.7 nA |
| 70 C | -6.074 | -6.208 | 0.134 | 1.568 | 1.618 | -0.050 | 394.55 | 552.96 | 809.2 nA | 788.9 nA |

The change of each mean from the four cycles before is listed below, in
mV. It shows how far the means are settled and how far a four-cycle mean
resolves a ring-to-ring difference.

| Temperature | NBS | NBD | NBS - NBD | PBS | PBD | PBS - PBD |
|---|---|---|---|---|---|---|
| 0 C | -0.054 | 0.107 | -0.161 | 0.205 | -0.028 | 0.232 |
| 27 C | 0.058 | -0.047 | 0.105 | -0.022 | 0.164 | -0.186 |
| 70 C | -0.044 | -0.045 | 0.001 | 0.105 | 0.130 | -0.025 |

The same bench on the 2.2 MOhm lines (rhigh 0.5/676 um, bias.spice
ed7ea96b, the other netlists as in section 2 then), on the kit's cards in
330, 327 and 275 s of CPU, gave the offsets below, in mV.

| Temperature | NBS | NBD | PBS | PBD | SCO current | DCO current |
|---|---|---|---|---|---|---|
| 0 C | -9.240 | -9.220 | 3.367 | 3.293 | 710.6 nA | 684.0 nA |
| 27 C | -10.437 | -10.551 | 3.308 | 3.416 | 734.0 nA | 709.8 nA |
| 70 C | -12.393 | -12.485 | 3.304 | 3.359 | 781.3 nA | 761.7 nA |

With 1 MOhm the gate current of each NMOS line drops it 4.5 mV below its
diode at 0 C, 5.1 to 5.2 mV at 27 C and 6.1 to 6.2 mV at 70 C, 0.49 of the
drop across 2.2 MOhm, close to the ratio of the resistor lengths (0.46).
Each PMOS line sits 1.5 to 1.7 mV above its diode at every temperature,
against 3.3 to 3.4 mV. The smaller drop raises both ring currents by about
3.6 % at every temperature, and the diode voltages stay within 0.5 mV of
the 2.2 MOhm run.

The ring-to-ring differences are 0.05 to 0.14 mV on the NMOS lines and
0.05 to 0.13 mV on the PMOS lines, and they move by up to 0.25 mV from
27 C to 0 or 70 C. That is of the order of the up to 0.23 mV by which the
four-cycle means still move, as it was with 2.2 MOhm, so the bench shows
only that both the difference and its drift are below about 0.25 mV. The
ratio-drift line of the error budget allows a ring-to-ring threshold drift
of about 0.027 mV (e = 2 dVt / Veff = 0.027 % at Veff = 0.2 V), which these
runs cannot resolve. A longer window, or the difference taken over many
cycles of both rings, is needed for that.

The SCO and DCO currents differ by 3 %, since the rings carry different
loads on node 1 and draw current for their own switching. The common drop
across 2.2 MOhm lowered both currents by about 13 % against the stand-in
cards at 27 C (note on the error bound of the stand-in cards, section 3);
that comparison was not repeated on the 1 MOhm lines.

## 9. Stops

With trtol 1, every run of these benches on the kit's cards ran to its end
except in the DCO ring bench of section 3. On the 1 MOhm set five of its
cases stopped at node vdda: three at ss at 338.44 us and one at ss_high at
369.24 us, at RUN, and one at ff_low at 278.07 us. On the 2.2 MOhm set six
at ss and ss_high stopped at RUN, at 338.22 us and 368.83 us. The loop's
corner runs stop at ss at the same point (note on the whole-macro timestep
stop, section 4), so the ss stop at RUN is one repeatable case for the ring
decks and the macro. The line-kick bench ran its four cases at tt and ff to
their end (note on bias line kicks and settling after RUN, section 5).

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
of second order. The recorded run simulated the 2.2 MOhm set of section 2.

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
`R2_CARDS=standin REVIEW_NETLIST=<copy of the 2.2 MOhm set of section 2>
tclsh benches/r2_ratio.tcl 3 6 9 10 17 20 2 5`. All 30 runs reached their
end. The drift to 70 C on the two card sets is listed below.

| Sample | 2 | 3 | 5 | 6 | 9 | 10 | 17 | 20 |
|---|---|---|---|---|---|---|---|---|
| kit's cards | +1.09 | +1.91 | -0.80 | -2.10 | -2.48 | -1.39 | -1.37 | -1.34 |
| stand-in cards | +1.04 | +2.09 | -0.18 | -1.82 | -2.13 | -1.36 | -0.62 | -1.07 |

The drift stays with the gate current off, within 0.75 %FS of the kit's
figure in every sample, so it comes from the devices' own mismatch and not
from the gate current across the 2.2 MOhm line resistors. The eight samples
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
