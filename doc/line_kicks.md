# Bias line kicks and settling after RUN

## 1. Failure

The starvers are stacks of ten 10 um units, so each stage carries tens of picofarads of gate on its NB line. When a stage's switch opens, its stack's inner nodes collapse to the rail and the stack's channel charge moves onto the gate, and the reverse happens when the switch closes. With the earlier 2.2 MOhm lines (rhigh 0.5/676 um), a ring-only run of grosc_core (stand-in cards, tt, 1.0 V, 27 C, schematic, mid codes, b_out held low, 5.0 pF, run by hand for 0.8 ms) gave the line figures below, averaged and taken peak to peak over 100 us windows.

| Node | Before RUN | 0.33 to 0.40 ms | 0.70 to 0.80 ms |
|---|---|---|---|
| NBS average | 0.4037 V | 0.3877 V | 0.4027 V |
| NBS peak to peak | 0.4 mV | 46 mV | 40 mV |
| PBS peak to peak | 4 mV | 29 mV | 25 mV |
| IBIAS average | 0.4037 V | 0.3995 V | 0.4036 V |
| IBIAS peak to peak | 0.4 mV | 10 mV | 4.4 mV |
| PMOS diode peak to peak | 3.8 mV | 13 mV | 8.2 mV |

Each ring's own lines swing by 25 to 46 mV within a cycle, far above the 5 to 14 mV that the architecture assumed, and the shared diode nodes carry 4 to 13 mV of the two rings' kicks. When RUN released the rings, each NB line dropped by about 16 mV on average and recovered through its 2.2 MOhm resistor over about 0.4 ms. Both rings then sped up together by about 8 % (SCO period 20.4 us falling to 18.7 us at 5.0 pF), while their ratio held within about 0.1 %.

## 2. Consequences

A measurement that compares periods taken at different times after RUN is wrong by the drift. The first ring-only characterisation took the DCO's b_out-low period before the b_out step and the b_out-high period after it, and gave a Cm step of 0.86 us where the settled runs show about 1.65 us. Because each line's average depends on the ring's activity and settles over several cycles, the DCO's period can also depend on the recent pattern of b_out, which a period model linear in the present load does not hold. The R3 benches measure the coupling that reaches the other ring.

## 3. Fix

The characterisation takes each DCO period as a ratio to the SCO period of the same window, which cancels the common drift to first order. The bias now raises RUN first and opens the line bypass about 0.17 ms later, so the rings start on lines tied to the diodes. Each line resistor is now 1 MOhm (rhigh 0.5/312 um, about 1.0 MOhm at 27 C), matched and interleaved between the rings, which halves the gate-current drop and shortens the settling (sections 5 and 6). The kicks within a cycle, the pattern memory of the DCO and the kicks on the shared diode nodes are not fixed. The pattern memory is measured by the pattern bench (note on the pattern memory of the DCO): up to 17.2 %FS of duty cycle by cycle at tt on the kit's cards, so the real-number model must carry it.

## 4. Line-kick bench

`make review-lines` (`tclsh benches/line_kicks.tcl`) runs grosc_core, with codes Co 256 and Cm 64, b_out held low through 10 kOhm and the SCO at 5.75 pF, once at each corner it is given (tt and ff unless named), in the fixture of the ring decks (note on the review benches, section 1). The record runs from enable to 1.3 ms after RUN. Every run goes first on the kit's cards with gear, reltol 1e-4 and trtol 1, and a run that stops there runs again on the stand-in cards and is labelled so. The measures are in tcl/lines.tcl, which tests/test_lines.tcl tests.

Each line's figures are means over whole cycles of its own ring (NBS and PBS over the SCO's cycles, NBD and PBD over the DCO's), and the two diode nodes' over the SCO's. The figures are defined below.

| Figure | Definition |
|---|---|
| Before | mean over the 20 us before RUN |
| Settled | mean over the last 8 cycles of the record, which must lie within 0.5 mV of the mean over the 8 cycles before them |
| Drop, rise | lowest and highest cycle mean after RUN, less the settled value |
| Peak to peak | largest peak to peak within one of the last 8 cycles |
| Settling | from RUN, and from the opening of the bypass, to the start of the first cycle after which every cycle mean stays within 0.5 mV of the settled value |
| Offset | settled value of the line less its diode (IBIAS for NBS and NBD, the PMOS diode node for PBS and PBD), the gate-current drop across the line resistor |

## 5. Results

The bench ran at tt (1.0 V, 27 C, typical passives) and at ff (1.1 V, 70 C, bcs passives) on the 1 MOhm lines (bias.spice 01b658e1, the other netlists as listed in the note on the review benches, section 2), and again with REVIEW_NETLIST naming a copy of the same netlists whose bias has the earlier 2.2 MOhm lines (bias.spice ed7ea96b). The runs were made with REVIEW_JOBS=1, and all four ran to their end on the kit's cards, in 400 and 309 s of CPU on the 1 MOhm lines and 382 and 298 s on the 2.2 MOhm lines. RUN rose 216.9 to 217.0 us after the start at tt and 144.4 to 144.6 us at ff, and the bypass opened 173 to 175 us after it. The figures of the NMOS lines are listed below, in mV.

| Figure | tt, 1 MOhm | tt, 2.2 MOhm | ff, 1 MOhm | ff, 2.2 MOhm |
|---|---|---|---|---|
| NBS, NBD drop after RUN | -8.93, -8.94 | -3.80, -3.79 | -1.83, -1.29 | -0.02, -0.02 |
| NBS, NBD rise after RUN | +4.72, +5.54 | +9.84, +10.60 | +9.51, +13.63 | +19.00, +22.05 |
| NBS, NBD peak to peak, settled | 38.5, 38.5 | 37.4, 37.4 | 40.0, 40.2 | 38.3, 38.7 |
| NBS, NBD settling from RUN | 303, 312 us | 458, 483 us | 330, 307 us | 400, 429 us |
| NBS, NBD settling from the bypass | 128, 137 us | 283, 308 us | 157, 134 us | 227, 256 us |
| NBS, NBD offset from IBIAS | -5.17, -5.19 | -10.45, -10.54 | -11.73, -11.84 | -22.84, -22.92 |

The figures of the PMOS lines are listed below, in mV.

| Figure | tt, 1 MOhm | tt, 2.2 MOhm | ff, 1 MOhm | ff, 2.2 MOhm |
|---|---|---|---|---|
| PBS, PBD drop after RUN | -3.05, -1.05 | -5.31, -2.59 | -1.18, -3.24 | -1.79, -5.53 |
| PBS, PBD rise after RUN | +2.50, +2.48 | +0.94, +0.93 | +9.85, +9.54 | +8.72, +8.38 |
| PBS, PBD peak to peak, settled | 24.0, 24.5 | 23.5, 23.9 | 26.0, 26.3 | 24.3, 25.5 |
| PBS, PBD settling from RUN | 282, 272 us | 348, 356 us | 301, 307 us | 369, 370 us |
| PBS, PBD settling from the bypass | 107, 97 us | 173, 182 us | 128, 134 us | 196, 197 us |
| PBS, PBD offset from the PMOS diode | +1.56, +1.60 | +3.31, +3.42 | +2.16, +2.12 | +4.65, +4.64 |

The figures of the shared diode nodes are listed below, in mV.

| Figure | tt, 1 MOhm | tt, 2.2 MOhm | ff, 1 MOhm | ff, 2.2 MOhm |
|---|---|---|---|---|
| IBIAS drop after RUN | -13.69 | -13.84 | -13.38 | -14.99 |
| IBIAS peak to peak, settled | 10.1 | 5.9 | 20.4 | 13.0 |
| PMOS diode rise after RUN | +4.14 | +4.34 | +11.95 | +13.32 |
| PMOS diode peak to peak, settled | 13.4 | 9.2 | 18.6 | 14.8 |
| IBIAS, PMOS diode settling from RUN | 240, 261 us | 326, 326 us | 301, 301 us | 337, 337 us |

## 6. Findings

When RUN releases the rings, the NMOS diode node (IBIAS) falls by 13 to 15 mV in the first cycle with either resistor, and the lines, still tied to it by the bypass, follow. When the bypass opens, each line moves from its diode to its settled offset. The NMOS line therefore first dips and then, on the kit's cards, falls again by the gate-current drop. With 1 MOhm the largest departure of an NMOS line's cycle mean from its settled value is a drop of 8.9 mV at tt (the diode's dip less the smaller offset) and a rise of 9.5 to 13.6 mV at ff (the offset forming after the bypass opens), against a rise of 9.8 to 22.1 mV with 2.2 MOhm. The 16 mV drop of section 1 came from a hand run on the stand-in cards, whose windows fit the earlier bias that raised RUN at about 0.31 ms and released the bypass with it (note on the review benches, section 2), and these runs do not repeat it.

The lines settle within 0.5 mV 97 to 157 us after the bypass opens with 1 MOhm, against 173 to 308 us with 2.2 MOhm, and 272 to 330 us after RUN in every case of the 1 MOhm lines, against 348 to 483 us. The gate-current drop at ff and 70 C is 11.7 to 11.8 mV on the NMOS lines and 2.1 to 2.2 mV on the PMOS lines with 1 MOhm, against 22.8 to 22.9 mV and 4.6 to 4.7 mV with 2.2 MOhm, so it falls with the resistance.

The kicks within a cycle do not change with the resistor: the settled peak to peak is 38 to 40 mV on the NMOS lines and 24 to 26 mV on the PMOS lines with either value, because a kick's charge lands on the line's own gate capacitance faster than either resistor can supply it. The shared diode nodes carry more of the kicks with 1 MOhm, 10.1 mV at tt and 20.4 mV at ff on IBIAS against 5.9 and 13.0 mV, and 13.4 and 18.6 mV on the PMOS diode against 9.2 and 14.8 mV, since the smaller resistor divides less between a line and the soft diode node. What of this reaches the other ring is measured by the R3 benches (note on the review benches, sections 4 to 6).

At ff the PMOS diode node sits 36 to 38 mV higher before RUN than when the rings run, with either resistor, so that step does not come from the line resistors. The pattern memory of the DCO, the dependence of its period on earlier b_out values, is measured by the pattern bench, not by this one.
