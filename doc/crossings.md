# Crossing runs of the cells, the banks and the DCO ring

## 1. Runs

The ranges of process, passives, supply and temperature allow five crossings beyond the corners that CI runs. Each block's shortest bench was run once at each of them, outside CI. The crossings are listed below.

| Crossing | MOS section | RES section | CAP section | VDDA | VDDL | Temperature | Ring bench name |
|---|---|---|---|---|---|---|---|
| ss_cold_low | mos_ss | res_wcs | cap_wcs | 0.9 V | 1.08 V | 0 C | ss |
| ss_cold_high | mos_ss | res_wcs | cap_wcs | 1.1 V | 1.32 V | 0 C | ss_high |
| ff_hot_low | mos_ff | res_bcs | cap_bcs | 0.9 V | 1.08 V | 70 C | ff_low |
| ff_wcs | mos_ff | res_wcs | cap_wcs | 1.1 V | 1.32 V | 70 C | ff_wcs |
| ss_bcs | mos_ss | res_bcs | cap_bcs | 0.9 V | 1.08 V | 0 C | ss_bcs |

The cell decks tapbuf_tb.sp, dff_tb.sp, lshift_tb.sp and bank_tb.sp (both banks on the real stage_load) ran as `tclsh benches/crossings.tcl` (make crossings) from the project root. For every deck and crossing the script writes a copy of the deck into build/crossings/CELL_CROSSING/ with only the corner block changed (the MOS, RES and CAP sections, .temp, and the VDDA and VDDL parameters, with no RES line where the deck has none). It runs each copy as `ngspice -b` from the project root, so the project's hand-run .spiceinit loads the kit's models and OSDI devices and sets one thread, two runs at a time. A run passes only when ngspice ran to the end with exit status 0, printed no 'Timestep too small' and no error other than a failed measure, and printed the deck's own pass line once with the value 1. A failed measure is left to the deck, which checks every measure it takes.

All figures below are schematic figures on the kit's cards (sg13g2 PSP through OSDI, PDK_ROOT=/opt/pdk), except where a ring row says stand-in cards. The netlists simulated are listed below.

| File | md5, first eight digits |
|---|---|
| bias.spice | ed7ea96b |
| cmbank.spice | 9aa4b4a2 |
| cobank.spice | 95cc9f64 |
| dff.spice | edf1551c |
| lshift.spice | b11539a1 |
| stage.spice | e6d397fb |
| stage_load.spice | 9e2ec9ad |
| tapbuf.spice | 90133633 |
| ring.spice | ae2b1370 |
| grosc_core.spice | b699c71b |

The DCO ring with its bias ran in the DCO ring bench as `REVIEW_JOBS=2 tclsh benches/r1_ring.tcl ff_wcs ss_bcs`, with the bench's own settings (Review benches of the rings and the bias, section 3). Its corners ss, ss_high and ff_low are the first three crossings and are recorded there, so only ff_wcs and ss_bcs ran here. No mismatch, layout or extracted run was made.

## 2. Summary

The pass line of each block at each crossing is listed below. No cell run stopped in ngspice.

| Crossing | tapbuf | dff | lshift | banks | DCO ring, R1 | DCO ring, R6 |
|---|---|---|---|---|---|---|
| ss_cold_low | no (delays) | yes | yes | yes | not run here | not run here |
| ss_cold_high | no (delays) | yes | yes | yes | not run here | not run here |
| ff_hot_low | no (delays, current) | yes | yes | no (steps) | not run here | not run here |
| ff_wcs | no (delays, current) | yes | yes | no (steps) | yes | no at three codes |
| ss_bcs | no (delays) | yes | yes | yes | yes, stand-in cards | yes, stand-in cards |

The ring's rows at the first three crossings are those of Review benches of the rings and the bias, section 3. There R1 holds at all three, R6 misses at ff_low at all four codes, and ss and ss_high ran partly or wholly on the stand-in cards after stopping on the kit's cards.

## 3. tapbuf

The figures of tapbuf_tb.sp at each crossing follow, delays and edges given as rise / fall. Each row is the run in build/crossings/tapbuf_CROSSING on the kit's cards.

| Crossing | Supply current | Input capacitance | OUT delay | OUTB delay | OUT edges | OUTB edges | Plateau misses | tapbuf_pass |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 8.0 nA | 16.6 fF | -334 / 866 ns | 864 / -340 ns | 5.0 / 9.1 ns | 9.2 / 20.7 ns | 0 | 0 |
| ss_cold_high | 13.1 nA | 18.4 fF | -485 / 1096 ns | 1093 / -490 ns | 5.7 / 11.7 ns | 19.7 / 30.2 ns | 0 | 0 |
| ff_hot_low | 32.5 nA | 22.4 fF | -864 / 1446 ns | 1445 / -869 ns | 10.2 / 11.4 ns | 34.1 / 40.6 ns | 0 | 0 |
| ff_wcs | 41.5 nA | 26.8 fF | -926 / 1589 ns | 1580 / -931 ns | 29.9 / 23.4 ns | 62.4 / 55.1 ns | 0 | 0 |
| ss_bcs | 7.8 nA | 16.6 fF | -336 / 865 ns | 864 / -341 ns | 4.4 / 7.5 ns | 8.5 / 19.3 ns | 0 | 0 |

Every run reached its end, and every edge is 63 ns or faster. The buffer misses its pass line at all five crossings on the delays, and at ff_hot_low and ff_wcs on the supply current as well. The ss_cold_low run is the ss corner of the digital leaf cell note and repeats its figures.

## 4. dff

The figures of dff_tb.sp at each crossing follow, rise / fall of Q for clock to Q and rising / falling D for hold. Each row is the run in build/crossings/dff_CROSSING on the kit's cards.

| Crossing | Clock to Q, 2 ns edges | Clock to Q, 50 ns edges | Hold, 2 ns edges | Hold, 50 ns edges | Race margin | Supply current, 2 ns / 50 ns edges | dff_pass |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 3.50 / 2.88 ns | 9.18 / 8.22 ns | -0.42 / -0.24 ns | -3.34 / -2.74 ns | 1.97 ns | 1.7 / 1.7 nA | 1 |
| ss_cold_high | 1.85 / 1.61 ns | 3.10 / 2.61 ns | -0.28 / -0.19 ns | -1.59 / -2.18 ns | 1.14 ns | 2.1 / 2.2 nA | 1 |
| ff_hot_low | 1.32 / 1.10 ns | 1.30 / 0.89 ns | -0.22 / -0.11 ns | -1.91 / -0.87 ns | 0.74 ns | 4.1 / 6.8 nA | 1 |
| ff_wcs | 0.99 / 0.86 ns | 0.15 / -0.15 ns | -0.17 / -0.13 ns | -2.17 / -1.25 ns | 0.57 ns | 5.3 / 13.5 nA | 1 |
| ss_bcs | 3.06 / 2.55 ns | 8.73 / 7.89 ns | -0.43 / -0.24 ns | -3.32 / -2.72 ns | 1.85 ns | 1.4 / 1.4 nA | 1 |

All 78 checks passed in every run, no Q change fell away from a rising edge, and every run reached its stop time. The smallest race margin is 0.57 ns at ff_wcs.

## 5. lshift

The figures of lshift_tb.sp at each crossing follow, lowest / highest for each node and rise / fall of Y for each delay. Each row is the run in build/crossings/lshift_CROSSING on the kit's cards.

| Crossing | yb | yp | Excursion | Delay, 2 ns edges | Delay, 50 ns edges | VDDL current, 2 ns / 50 ns edges | Static VDDL current | lshift_pass |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | -0.054 / 1.084 V | -0.065 / 1.084 V | 0.065 V | 1.06 / 4.31 ns | 14.27 / 14.47 ns | 2.7 / 5.2 nA | below 0.01 nA | 1 |
| ss_cold_high | -0.024 / 1.323 V | -0.023 / 1.323 V | 0.024 V | 0.72 / 3.90 ns | 9.36 / 9.50 ns | 4.8 / 8.2 nA | 0.01 nA | 1 |
| ff_hot_low | -0.008 / 1.084 V | -0.008 / 1.084 V | 0.008 V | 0.57 / 3.79 ns | 5.71 / 5.97 ns | 5.0 / 8.6 nA | 1.02 nA | 1 |
| ff_wcs | -0.005 / 1.324 V | -0.005 / 1.324 V | 0.005 V | 0.37 / 3.54 ns | 2.27 / 2.90 ns | 7.7 / 16.1 nA | 1.29 nA | 1 |
| ss_bcs | -0.054 / 1.084 V | -0.065 / 1.084 V | 0.065 V | 1.02 / 4.28 ns | 14.24 / 14.44 ns | 2.6 / 5.1 nA | below 0.01 nA | 1 |

Every run flipped on every edge and ran to its stop time. The largest excursion is 0.065 V on yp at the low VDDL, against the deck's 0.1 V.

## 6. Banks

The totals in pF with b_out high and the carry errors of bank_tb.sp at each crossing follow. Each row is the run in build/crossings/bank_CROSSING on the kit's cards.

| Crossing | Co code 0 / mid / top | Cm code 0 / mid / top | Co carry error | Cm carry error | Co move with b_out |
|---|---|---|---|---|---|
| ss_cold_low | 3.883 / 5.010 / 6.130 pF | 2.356 / 2.778 / 3.193 pF | 0.46 LSB | 0.17 LSB | 0.06 fF |
| ss_cold_high | 3.883 / 5.009 / 6.129 pF | 2.354 / 2.776 / 3.191 pF | 0.38 LSB | 0.19 LSB | 0.24 fF |
| ff_hot_low | 3.180 / 4.102 / 5.020 pF | 1.928 / 2.274 / 2.614 pF | 0.22 LSB | 0.11 LSB | 0.27 fF |
| ff_wcs | 3.884 / 5.010 / 6.130 pF | 2.354 / 2.776 / 3.191 pF | 0.32 LSB | 0.15 LSB | 0.24 fF |
| ss_bcs | 3.179 / 4.101 / 5.019 pF | 1.928 / 2.275 / 2.615 pF | 0.24 LSB | 0.11 LSB | 0.08 fF |

The steps on node 1, the lowest off code plate and the deck's gates in the same runs follow.

| Crossing | Own step, code 0 / mid / top | Step at b_out fall, worst | Code plates, low | plates | steps | codes | check | measured | bank_pass |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 0.07 / 0.05 / 0.03 mV | -0.06 mV | -0.9 mV | 1 | 1 | 1 | 1 | 1 | 1 |
| ss_cold_high | 0.09 / 0.06 / -0.02 mV | -0.14 mV | -1.1 mV | 1 | 1 | 1 | 1 | 1 | 1 |
| ff_hot_low | 7.12 / 5.82 / 4.19 mV | -0.07 mV | -91.8 mV | 1 | 0 | 1 | 1 | 1 | 0 |
| ff_wcs | 7.31 / 5.96 / 3.75 mV | -0.09 mV | -89.7 mV | 1 | 0 | 1 | 1 | 1 | 0 |
| ss_bcs | 0.09 / 0.07 / 0.05 mV | -0.06 mV | -1.2 mV | 1 | 1 | 1 | 1 | 1 | 1 |

No run stopped, and the check capacitor came back within 0.0003 fF in every run. At the wcs crossings the Co range spans 3.88 to 6.13 pF and Cm 2.35 to 3.19 pF, and at the bcs crossings 3.18 to 5.02 pF and 1.93 to 2.61 pF, so 4.5 pF and 2.5 pF lie inside both banks at every crossing.

## 7. DCO ring

The DCO ring bench's figures at ff_wcs and ss_bcs follow, with b_out held high, over five DCO periods from 350 us after RUN. Node 1 is given from VSS at the start of each rising edge (R1, 2 mV allowed) and at each rising clock edge (R6, 2 mV allowed), worst over the window. Each row is the run in build/review/r1/kit or build/review/r1/standin named by its corner and codes.

| Crossing | Co | Cm | Period | Spread | Node 1 at edge start | Node 1 at clock edge | Cards |
|---|---|---|---|---|---|---|---|
| ff_wcs | 511 | 127 | 43.5267 us | 1298.1 ns | 0.807 mV | 1.957 mV | kit |
| ff_wcs | 384 | 96 | 42.9078 us | 830.7 ns | 0.946 mV | 2.096 mV | kit |
| ff_wcs | 256 | 64 | 42.1243 us | 598.9 ns | 0.992 mV | 2.097 mV | kit |
| ff_wcs | 128 | 32 | 41.1444 us | 745.8 ns | 0.975 mV | 2.037 mV | kit |
| ss_bcs | 511 | 127 | 15.3788 us | 21.0 ns | 0.594 mV | 1.437 mV | stand-in |
| ss_bcs | 384 | 96 | 15.0463 us | 23.3 ns | 0.423 mV | 0.998 mV | stand-in |
| ss_bcs | 256 | 64 | 14.7080 us | 23.0 ns | 0.323 mV | 0.684 mV | stand-in |
| ss_bcs | 128 | 32 | 14.3708 us | 19.9 ns | 0.138 mV | 0.406 mV | stand-in |

The four ff_wcs runs reached their end on the kit's cards in 136 to 150 s of CPU each. All four ss_bcs runs stopped on the kit's cards with 'Timestep too small' at node vdda, three at 289.03 us and the one at codes 128 and 32 at 436.82 us. RUN crossed mid-rail at 291.3 us in the stand-in run at the top codes, so three stopped as RUN rose. They ran again on the stand-in cards in 234 to 266 s each, and their rows are stand-in figures. The bench's line fit gives a step of 0.7931 us per code group with a bow of 3.99 % of the span at ff_wcs (kit's cards) and 0.3362 us with 0.22 % at ss_bcs (stand-in cards). At ff_wcs the periods still move by 0.6 to 1.3 us within the window, so that bow measures the movement rather than the linearity, as at the other corners (Review benches of the rings and the bias, section 3).

## 8. Misses

The misses found at the crossings are listed below with their figures and their causes as far as found. No schematic and no deck check was changed for these runs.

| Block | Crossing | Miss | Figure | Cause |
|---|---|---|---|---|
| tapbuf | all five | delays outside 0 to 1 us | OUT rises 0.33 to 0.93 us before node 4's mid-rail crossing and falls 0.87 to 1.59 us after it | The first stage's NMOS starver carries about five times the current of its PMOS starver, so the stage switches with node 4 near 0.3 V (Digital leaf cells, section 2) |
| tapbuf | ff_hot_low, ff_wcs | supply current above 30 nA | 32.5 nA and 41.5 nA | It follows the MOS section, the supply and the temperature, with 41.5 nA at ff_wcs against 41.3 nA at ff with bcs passives (Digital leaf cells, section 2) and 32.5 nA at 0.9 V. Leakage, gate current and crowbar current were not separated |
| banks | ff_hot_low, ff_wcs | own step of node 1 above 2 mV (steps gate) | 7.12 and 7.31 mV at code 0, 4.19 and 3.75 mV at the top code | Cm floats off through its b_out switch and the off code switches at ff and 70 C over the five-cycle b_out-low run, 18.9 and 19.4 mV of drift at code 0. This is the open point of Capacitor banks, section 6 |
| DCO ring | ff_wcs | node 1 above 2 mV at the clock edge (R6) | 2.096, 2.097 and 2.037 mV at codes 384, 256 and 128 | Node 1 is still on its tail when the tap edge comes, as at ff and ff_low (Review benches of the rings and the bias, section 3). The miss stands on the pending list as r6_clock_rail |
| DCO ring | ss_bcs | stopped in ngspice on the kit's cards | at 289.03 us (three codes) and 436.82 us, node vdda | The kit's PSP cards stop at switching events around RUN, as at ss and ss_high (Whole-macro transient stops on the kit's cards). The stand-in cards carried all four runs |

The bank's carry error at ss_cold_low, 0.46 LSB against 0.5 LSB, passes with the smallest margin of any gate here.

## 9. CPU

The cell decks took 833 s of ngspice CPU in 20 runs, 435 s of wall time at two at once: 47 to 61 s a bank run, 102 to 111 s a dff run and 2 to 4 s a tapbuf or lshift run. The DCO ring bench took 653 s on the kit's cards and 988 s on the stand-in cards, 870 s of wall time at two at once.
