# Capacitor banks: cobank and cmbank

## 1. Design

The two banks load the DCO's node 1. Every MIM capacitor has its top plate on node 1, and every switch sits on a bottom plate and connects it to VSS, so only top plates touch the ring node. cobank holds a fixed 3.53 pF with its bottom plate on VSS and nine binary bits with a 4 fF LSB, 3.53 to 5.57 pF drawn and 4.55 pF at the mid code 256. cmbank holds a fixed 2.14 pF and seven binary bits with a 6 fF LSB, 2.14 to 2.90 pF drawn and 2.52 pF at the mid code 64. The capacitor sizes are those of the grosc architecture, section 2. Each bit k is 2^k cap_cmim units of bit 0's size in parallel, 1.581 um square in cobank and 1.947 um square in cmbank, written as one device with m = 2^k, because the layout draws the bits as units and LVS compares their summed areas and perimeters. The fixed parts are single squares of 48.458 um (cobank) and 37.718 um (cmbank).

Each cobank bit is one NMOS from its bottom plate to VSS, driven directly by its static code pin at VDDL levels. In cmbank the fixed part's bottom plate is the bank's common bottom node, and a single b_out switch connects it to VSS. Each bit's bottom plate reaches that node through its own code switch, driven by its static code pin. A bit is therefore on when b_out and CM[i] are both high, and the fixed part when b_out alone is high, with no gating logic. All switches are 0.13 um long, because the shortest NMOS leaks least in this process. Bits below 64 fF in cobank and below 96 fF in cmbank use a stack of two minimum devices, which leaks a third as much as one device.

Off plates float and follow node 1. There is no keeper to VDD, and there is no refresh to VSS, because no off plate leaves the rails by more than 0.1 V in steady running at any corner run (section 5). The transmission gates of the first cut are replaced by single NMOS switches. The PMOS half never conducted, because its source sat at VSS (design review, finding R14). Its only use would be to cancel the NMOS half's charge injection. In cobank nothing switches while the macro runs. In cmbank only the b_out switch switches, and its injection moves node 1 by at most 0.1 mV, against 2 mV allowed. The banks hold 13 and 12 transistors, against 36 and 62 in the first cut, which saves 73 PSP devices in every whole-macro run. The first cut's failure and its cause are recorded in the note on off-switch leakage of the first-cut banks.

## 2. Ports

The ports are listed below in netlist order, as in the symbols.

| Cell | Port | Direction | Function |
|---|---|---|---|
| cobank | VDD | supply | VDDA, not used inside |
| cobank | VSS | supply | ground, switch sources |
| cobank | TOP | inout | DCO node 1, all top plates |
| cobank | CO8 to CO0 | in | static offset code at VDDL levels, one or two switch gates each |
| cmbank | VDD | supply | VDDA, not used inside |
| cmbank | VSS | supply | ground |
| cmbank | TOP | inout | DCO node 1, all top plates |
| cmbank | BOUT | in | b_out from the flip-flop, VDDA levels, one gate of 0.7 um by 0.13 um |
| cmbank | CM6 to CM0 | in | static gain code at VDDL levels, one or two switch gates each |

## 3. Devices

The switches are listed below with the reason for each size.

| Device | Size | Reason |
|---|---|---|
| cobank code switch, bits 4 to 8 | 0.15 um by 0.13 um | least leakage, 0.27 nA at ff, 70 C, and 3 to 4 kOhm on, 4 ns with the 1 pF bit |
| cobank code switch, bits 0 to 3 | two of 0.15 um by 0.13 um in series | 0.086 nA at ff, 70 C. A single switch drains an off 4 to 32 fF plate during node 1's high rest, and the plate then clamps at the end of the fall |
| cmbank b_out switch | 0.7 um by 0.13 um | 2.2 kOhm at ss, 0 C, 0.9 V, so Cm lags node 1 by 0.18 % on a ramp, and 0.63 nA off at ff, 70 C |
| cmbank code switch, bits 4 to 6 | 0.15 um by 0.13 um | as in cobank, in series with the b_out switch |
| cmbank code switch, bits 0 to 3 | two of 0.15 um by 0.13 um in series | as in cobank |

The b_out switch sets a trade. Its on-resistance makes Cm lag node 1 on every ramp, which shortens each edge as if Cm were smaller by the plate's lag over the swing, 0.08 to 0.20 % of Cm (section 5). That loss grows as the supply falls, by 0.06 % of Cm from 1.1 to 0.9 V at ff, which moves a reading at D = 0.8 by about 0.08 %FS. Its leakage lets Cm lose charge while b_out is low, and the charge returns as a step on node 1 at the next b_out rise. In trial runs of the same deck with the stage netlists below, a 0.5 um switch doubled the supply term and a 1 um switch put the step at tt and 70 C at 2.04 mV, so 0.7 um is the width between them.

## 4. Bench

The deck benches/cells/bank_tb.sp puts both banks on one node 1, driven by the real stage_load cell. Its input, the ring's node 5, is a 3.5 us trapezoid of 24 us period through 10 kOhm, and a bias mirror of a unit NMOS diode at 300 nA and a PMOS branch at a third, as in the bias cell, feeds NB and PB. Node 1 also carries the next stage with its 1 pF dummy, the ring's reset PMOS held off and 50 fF of wire. b_out comes from an inverter sized as the flip-flop's output stage, driven with 2 ns edges 12 us into each period, about 2 us before node 1 turns around, and loaded with 20 fF. The codes come from 1.2 V (1.08 V at ss) through 10 kOhm. The turnaround comes at a fixed time rather than four light stages after node 1's mid-rail crossing, so the period is long enough for the heaviest load. A zero-volt source carries each bank's current, and a copy of it charges a 1 pF integrator, which ngspice solves with the same steps and method as the banks, so its voltage holds the bank's charge exactly.

The deck makes twelve transients. Run 0 starts at code 0 from a long reset, with node 1 high and the off plates at VSS. Runs 1 to 3 start at the low rail at codes 0, mid and top, and runs 4 to 11 have one bit of each bank on alone. The off plates start at VSS through .ic, because their leakage at ss and 0 C is below the solver's current tolerance and the operating point would leave them anywhere. The long runs have twelve cycles with b_out 1 1 0 0 1 0 0 0 0 0 1 0, so the longest low run is five cycles. A bank's capacitance is its charge over node 1's ramp from 10 to 90 % of the supply, the mean of the rise and the fall. The rests are left out, because the loaded stage holds node 1 there. A bit's step is its run against code 0 with b_out high. The carry error at bit k is that bit's step against the sum of the bits below it plus one LSB of the measured span.

The deck prints the figures below as name = number lines, and bank_pass = 1 only if all of its gates hold. Every measure starts from a sentinel, and a measure left at its sentinel, an edge missing from its window or out of order, fails the run. A linear check capacitor on its own RC-driven node goes through the same charge measure in every run, at values that step by 4 to 128 fF between runs, and must come back within 0.1 fF. The worst-value picks are run on known values in both orders first. With the integrator's gain doubled the check fails (3658 fF of error), and with a bank netlist missing ngspice stops with no pass line.

| Gate | Condition |
|---|---|
| plates | off code plates over the last cycle of run 1, and the b_out plate over the five-cycle low run of runs 1 to 3, within 0.2 V of the rails |
| steps | in runs 1 to 3, node 1's step from Cm's own charge loss while floating below 2 mV, the step at a b_out fall above -2 mV, and the b_out plate within 1 mV of VSS 100 ns after a b_out rise |
| codes | carry error of both banks below 0.5 LSB, and Co moving with b_out by less than 1 fF |
| check | check capacitor within 0.1 fF |
| measured | every measure taken, every edge in its window |

The step at a b_out rise has two parts. Node 1 is still on its tail when b_out falls, so Cm floats off a little above the rail and carries that charge back at the next rise. The other is Cm's own charge loss through its switches while it floats, which the deck computes from node 1 and the b_out plate at the fall and at the following rise, and converts to a step on node 1 with the measured bank capacitances. Only the second part is the bank's, so only it is gated. The deck also prints node 1 0.4 us before each turnaround, after b_out rises and after it falls. Their difference is the part of the step that is left when the next edge starts.

## 5. Results

All figures are from the schematic on the kit's cards (PSP through OSDI), gear, reltol 1e-4, one thread, `ngspice -b benches/cells/bank_tb.sp` from the project root. The deck's corner block holds ff, 1.1 V, 70 C and bcs capacitors. The other corners ran from copies of the deck with only the corner block changed, all with the stage and stage_load netlists as built from the present schematics (stacked starver units, six a side in stage_load) frozen for the set of runs. No run stopped with 'timestep too small', and no mismatch, layout or extracted run has been made.

Each row of the tables below names the MOS section, VDDA, temperature and capacitor section. VDDL is 1.2 V, or 1.08 V at ss.

The Co bit steps in fF and the carry error follow.

| Corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit 5 | bit 6 | bit 7 | bit 8 | carry error, LSB |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | 3.23 | 7.07 | 14.32 | 28.76 | 57.7 | 115.3 | 230.6 | 461.1 | 922.1 | 0.19 |
| ff, 1.1 V, 70 C, typ | 3.63 | 7.84 | 15.87 | 31.89 | 64.0 | 128.0 | 256.0 | 512.0 | 1024.1 | 0.23 |
| ff, 0.9 V, 70 C, bcs | 3.17 | 7.04 | 14.31 | 28.75 | 57.6 | 115.3 | 230.6 | 461.1 | 922.1 | 0.22 |
| fs, 1.1 V, 70 C, bcs | 3.48 | 7.09 | 14.31 | 28.74 | 57.6 | 115.2 | 230.5 | 461.0 | 922.0 | 0.13 |
| ff, 1.1 V, 0 C, bcs | 3.48 | 7.09 | 14.30 | 28.72 | 57.6 | 115.2 | 230.4 | 460.8 | 921.6 | 0.14 |
| tt, 1.0 V, 27 C, typ | 3.85 | 7.85 | 15.85 | 31.85 | 63.9 | 127.8 | 255.9 | 511.8 | 1023.8 | 0.27 |
| tt, 1.0 V, 0 C, typ | 3.85 | 7.85 | 15.85 | 31.85 | 63.8 | 127.8 | 255.8 | 511.8 | 1023.8 | 0.27 |
| tt, 1.0 V, 70 C, typ | 3.85 | 7.85 | 15.85 | 31.85 | 63.9 | 127.9 | 255.9 | 511.9 | 1024.0 | 0.26 |
| ss, 0.9 V, 0 C, wcs | 4.22 | 8.61 | 17.39 | 34.97 | 70.1 | 140.5 | 281.3 | 562.8 | 1126.3 | 0.46 |
| ss, 0.9 V, 70 C, wcs | 4.22 | 8.61 | 17.39 | 34.98 | 70.2 | 140.5 | 281.3 | 562.9 | 1126.5 | 0.44 |

The drawn steps are 4.00 fF times 2^k at typ, 10 % more at wcs and 10 % less at bcs, apart from a fixed perimeter term. Every bit reads about 0.15 fF below its drawn value at tt, which is the off plate's own junction and overlap in series with the bit. At ff and 70 C the small bits lose up to 0.3 fF more through leakage. The same loss in every bit makes the carry error, up to 0.46 LSB at ss with wcs capacitors. Growing each bit's drawn size by the off plate's parasitic would remove most of it. That is best done once the layout's bottom-plate wiring is extracted.

The Cm bit steps in fF and the carry error follow.

| Corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit 5 | bit 6 | carry error, LSB |
|---|---|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | 5.20 | 10.72 | 21.54 | 43.18 | 86.5 | 173.0 | 345.9 | 0.08 |
| ff, 1.1 V, 70 C, typ | 5.79 | 11.87 | 23.88 | 47.89 | 96.0 | 192.0 | 384.1 | 0.12 |
| ff, 0.9 V, 70 C, bcs | 5.16 | 10.70 | 21.54 | 43.18 | 86.5 | 173.0 | 346.0 | 0.11 |
| fs, 1.1 V, 70 C, bcs | 5.29 | 10.71 | 21.52 | 43.15 | 86.4 | 172.9 | 345.8 | 0.08 |
| ff, 1.1 V, 0 C, bcs | 5.28 | 10.70 | 21.50 | 43.12 | 86.3 | 172.8 | 345.6 | 0.09 |
| tt, 1.0 V, 27 C, typ | 5.85 | 11.85 | 23.85 | 47.85 | 95.9 | 191.9 | 384.0 | 0.15 |
| tt, 1.0 V, 0 C, typ | 5.85 | 11.85 | 23.85 | 47.85 | 95.8 | 191.9 | 384.0 | 0.15 |
| tt, 1.0 V, 70 C, typ | 5.85 | 11.85 | 23.85 | 47.86 | 95.9 | 191.9 | 384.0 | 0.14 |
| ss, 0.9 V, 0 C, wcs | 6.42 | 13.02 | 26.21 | 52.63 | 105.5 | 211.2 | 422.7 | 0.17 |
| ss, 0.9 V, 70 C, wcs | 6.42 | 13.02 | 26.21 | 52.62 | 105.4 | 211.1 | 422.7 | 0.19 |

The totals in pF with b_out high, Cm with b_out low in fF, and Co's largest move with b_out in fF follow.

| Corner | Co code 0 | Co mid | Co top | Cm code 0 | Cm mid | Cm top | Cm off, mid, fF | Co move with b_out, fF |
|---|---|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | 3.179 | 4.101 | 5.019 | 1.927 | 2.273 | 2.613 | 2.65 | 0.21 |
| ff, 1.1 V, 70 C, typ | 3.532 | 4.556 | 5.575 | 2.141 | 2.525 | 2.902 | 2.66 | 0.23 |
| ff, 0.9 V, 70 C, bcs | 3.180 | 4.102 | 5.020 | 1.928 | 2.274 | 2.614 | 2.82 | 0.25 |
| fs, 1.1 V, 70 C, bcs | 3.179 | 4.101 | 5.019 | 1.928 | 2.273 | 2.613 | 2.81 | 0.13 |
| ff, 1.1 V, 0 C, bcs | 3.179 | 4.100 | 5.018 | 1.927 | 2.273 | 2.612 | 2.81 | 0.14 |
| tt, 1.0 V, 27 C, typ | 3.531 | 4.555 | 5.574 | 2.141 | 2.525 | 2.902 | 2.89 | 0.17 |
| tt, 1.0 V, 0 C, typ | 3.531 | 4.555 | 5.574 | 2.141 | 2.525 | 2.902 | 2.88 | 0.17 |
| tt, 1.0 V, 70 C, typ | 3.532 | 4.556 | 5.575 | 2.141 | 2.525 | 2.903 | 2.91 | 0.16 |
| ss, 0.9 V, 0 C, wcs | 3.883 | 5.010 | 6.130 | 2.356 | 2.778 | 3.193 | 2.94 | 0.06 |
| ss, 0.9 V, 70 C, wcs | 3.884 | 5.011 | 6.131 | 2.356 | 2.778 | 3.193 | 2.97 | 0.21 |

At bcs the top Co code reaches 5.02 pF and at wcs code 0 sits at 3.88 pF, so 4.5 pF is inside the Co range at both capacitor corners. Cm spans 1.93 to 2.61 pF at bcs and 2.36 to 3.19 pF at wcs, which holds 2.5 pF at both. With b_out low the whole Cm bank loads node 1 with 2.6 to 5.4 fF.

The tables above were run with each bit drawn as one square MIM of the same nominal capacitance. After the change to units, the tt, 1.0 V, 27 C, typ run was repeated on the new netlists, from a copy of the deck under build/ with only the corner block changed (`ngspice -b` from the project root, schematic, kit's cards), next to the same run on the square-bit netlists. Both print bank_pass = 1. The figures follow, steps in fF, totals in pF with b_out high and carry errors in LSB.

| Netlists | Co bit 0 | Co bit 4 | Co bit 8 | Cm bit 0 | Cm bit 3 | Cm bit 6 | Co code 0, mid, top | Cm code 0, mid, top | Co carry | Cm carry |
|---|---|---|---|---|---|---|---|---|---|---|
| square bits | 3.854 | 63.85 | 1023.84 | 5.847 | 47.85 | 383.98 | 3.531, 4.555, 5.574 | 2.141, 2.525, 2.902 | 0.268 | 0.145 |
| units, m = 2^k | 3.854 | 63.88 | 1024.40 | 5.847 | 47.83 | 383.83 | 3.531, 4.556, 5.575 | 2.141, 2.525, 2.902 | 0.264 | 0.147 |

The steps move by the change in nominal capacitance, under 0.06 %, and the carry errors by under 0.005 LSB. The other corners were not repeated.

The off plates' extremes in mV follow. The first four columns are steady running, and the last two start from a long reset.

| Corner | code plates, low | code plates, high above VDD | b_out plate, low | b_out plate, high above VDD | first fall after reset | last cycle after reset |
|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | -96 | -32 | -19.8 | -8.8 | -302 | -96 |
| ff, 1.1 V, 70 C, typ | -93 | -31 | -18.7 | -9.0 | -302 | -93 |
| ff, 0.9 V, 70 C, bcs | -92 | -27 | -16.6 | -6.9 | -302 | -92 |
| fs, 1.1 V, 70 C, bcs | -67 | -15 | -9.3 | -5.6 | -330 | -80 |
| ff, 1.1 V, 0 C, bcs | -39 | -2 | -2.5 | -2.9 | -348 | -119 |
| tt, 1.0 V, 27 C, typ | -31 | 0 | -2.1 | -2.3 | -384 | -162 |
| tt, 1.0 V, 0 C, typ | -10 | 0 | -1.9 | -1.9 | -400 | -192 |
| tt, 1.0 V, 70 C, typ | -47 | -5 | -4.1 | -3.8 | -356 | -114 |
| ss, 0.9 V, 0 C, wcs | -1 | 0 | -2.1 | -1.8 | -458 | -279 |
| ss, 0.9 V, 70 C, wcs | -16 | 0 | -2.2 | -2.6 | -417 | -201 |

In steady running no off plate leaves the rails by more than 0.1 V, so no refresh is added. After a reset that holds node 1 high long enough for the off plates to leak to VSS, the first fall pushes them 0.30 to 0.46 V below VSS, where the switch conducts in reverse and clamps them. At ff and 70 C they recover within the first cycles. At tt and ss the leakage is so small that they stay 0.16 to 0.28 V low, but for the same reason a real reset of milliseconds leaves them far less discharged than the deck's operating point does. Holding node 1 low during the ring's reset would leave the plates where they sit in running.

Node 1 at the b_out edges, in mV, follows.

| Corner | own step, code 0 | own step, mid | own step, top | step at b_out rise, mid | step at b_out fall, worst | residue at turnaround, mid | node 1 at edge, top | first b_out edge after reset |
|---|---|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | 8.36 | 6.85 | 4.79 | 4.42 | -0.09 | 0.28 | 3.4 | 38 |
| ff, 1.1 V, 70 C, typ | 7.80 | 6.39 | 4.36 | 4.37 | -0.09 | 0.29 | 4.4 | 41 |
| ff, 0.9 V, 70 C, bcs | 7.12 | 5.81 | 4.02 | 3.71 | -0.07 | 0.34 | 2.0 | 36 |
| fs, 1.1 V, 70 C, bcs | 3.86 | 3.14 | 2.09 | 2.09 | -0.09 | 0.18 | 2.8 | 44 |
| ff, 1.1 V, 0 C, bcs | 0.54 | 0.41 | 0.16 | 0.33 | -0.08 | -0.07 | 2.1 | 49 |
| tt, 1.0 V, 27 C, typ | 0.26 | 0.20 | 0.10 | 0.25 | -0.07 | -0.11 | 2.3 | 62 |
| tt, 1.0 V, 0 C, typ | 0.14 | 0.10 | 0.05 | 0.17 | -0.07 | -0.12 | 2.1 | 67 |
| tt, 1.0 V, 70 C, typ | 1.38 | 1.11 | 0.76 | 0.88 | -0.07 | -0.04 | 2.9 | 53 |
| ss, 0.9 V, 0 C, wcs | 0.07 | 0.05 | 0.03 | 0.25 | -0.06 | -0.21 | 3.3 | 90 |
| ss, 0.9 V, 70 C, wcs | 0.15 | 0.11 | 0.07 | 0.32 | -0.07 | -0.19 | 3.7 | 74 |

The own step fails the 2 mV gate at ff and fs at 70 C, where Cm loses 6 to 22 mV across its plate over a five-cycle low run through the b_out switch and through the off bits' code switches. At tt it is 0.26 mV at 27 C and 1.38 mV at 70 C. The step relaxes through the loaded stage before the next edge starts, and what is left at the turnaround is at most 0.34 mV. Node 1 still sits 2 to 4.4 mV above its rail at the b_out edge with the top codes, in this bench's timing. The first b_out edge after a long reset steps node 1 by 36 to 90 mV, because the b_out plate rose from the reset's dip.

The switches alone, at the cells' sizes and the corner's supplies, follow. Off is with VDDA across the switch and its gate at VSS, on is at 10 mV with the gate at VDDL (code switches) or VDDA (b_out switch).

| Corner | off, code switch, pA | off, stack, pA | off, b_out switch, pA | on, code switch, kOhm | on, stack, kOhm | on, b_out switch, kOhm | b_out RC at top code, ns | Cm series loss, mid, % |
|---|---|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | 266.40 | 86.16 | 632.15 | 3.16 | 6.32 | 1.22 | 3.2 | 0.086 |
| ff, 1.1 V, 70 C, typ | 266.40 | 86.16 | 632.15 | 3.16 | 6.32 | 1.22 | 3.5 | 0.086 |
| ff, 0.9 V, 70 C, bcs | 242.16 | 83.10 | 550.91 | 3.16 | 6.32 | 1.69 | 4.4 | 0.144 |
| fs, 1.1 V, 70 C, bcs | 88.34 | 28.60 | 271.21 | 3.17 | 6.33 | 1.25 | 3.3 | 0.094 |
| ff, 1.1 V, 0 C, bcs | 10.26 | 3.45 | 30.30 | 2.72 | 5.45 | 1.09 | 2.8 | 0.078 |
| tt, 1.0 V, 27 C, typ | 3.08 | 1.06 | 14.36 | 2.92 | 5.84 | 1.45 | 4.2 | 0.114 |
| tt, 1.0 V, 0 C, typ | 0.66 | 0.26 | 3.44 | 2.77 | 5.54 | 1.42 | 4.1 | 0.109 |
| tt, 1.0 V, 70 C, typ | 27.48 | 9.16 | 106.88 | 3.19 | 6.38 | 1.53 | 4.5 | 0.123 |
| ss, 0.9 V, 0 C, wcs | 0.02 | 0.02 | 0.14 | 3.78 | 7.56 | 2.20 | 7.0 | 0.181 |
| ss, 0.9 V, 70 C, wcs | 1.26 | 0.45 | 7.28 | 4.22 | 8.42 | 2.27 | 7.2 | 0.197 |

The b_out switch's time constant with the whole top-code Cm is at most 7.2 ns, so the 1.5 us between the b_out edge and node 1's rise at bcs is about 200 time constants, and the b_out plate is within 0.03 mV of VSS 100 ns after every b_out rise. The series loss is the b_out plate's lag during a rise over the supply, with the mid code.

The gates and the CPU time of each run follow.

| Corner | plates | steps | codes | check | measured | bank_pass | check capacitor error, fF | CPU, s |
|---|---|---|---|---|---|---|---|---|
| ff, 1.1 V, 70 C, bcs | 1 | 0 | 1 | 1 | 1 | 0 | 0.0002 | 39 |
| ff, 1.1 V, 70 C, typ | 1 | 0 | 1 | 1 | 1 | 0 | 0.0002 | 39 |
| ff, 0.9 V, 70 C, bcs | 1 | 0 | 1 | 1 | 1 | 0 | 0.0002 | 36 |
| fs, 1.1 V, 70 C, bcs | 1 | 0 | 1 | 1 | 1 | 0 | 0.0002 | 38 |
| ff, 1.1 V, 0 C, bcs | 1 | 1 | 1 | 1 | 1 | 1 | 0.0002 | 41 |
| tt, 1.0 V, 27 C, typ | 1 | 1 | 1 | 1 | 1 | 1 | 0.0002 | 38 |
| tt, 1.0 V, 0 C, typ | 1 | 1 | 1 | 1 | 1 | 1 | 0.0002 | 39 |
| tt, 1.0 V, 70 C, typ | 1 | 1 | 1 | 1 | 1 | 1 | 0.0002 | 38 |
| ss, 0.9 V, 0 C, wcs | 1 | 1 | 1 | 1 | 1 | 1 | 0.0002 | 38 |
| ss, 0.9 V, 70 C, wcs | 1 | 1 | 1 | 1 | 1 | 1 | 0.0002 | 39 |

The first cut, run through the same deck on copies of its netlists with the .ic lines of the stack nodes left out, is compared below with the present banks.

| Corner | Co bit 0, fF | Co bit 3, fF | Co carry, LSB | Cm bit 0, fF | Cm carry, LSB | Cm off, mid, fF | step at b_out rise, mid, mV | step at b_out fall, mid, mV | code plates, low, mV |
|---|---|---|---|---|---|---|---|---|---|
| first cut, ff, 1.1 V, 70 C, bcs | 0.01 | 8.28 | 41.01 | 0.05 | 26.33 | 171.1 | 3.16 | -1.32 | -105 |
| ff, 1.1 V, 70 C, bcs | 3.23 | 28.76 | 0.19 | 5.20 | 0.08 | 2.6 | 4.42 | -0.09 | -96 |
| first cut, tt, 1.0 V, 27 C, typ | 2.24 | 30.44 | 2.92 | 4.14 | 1.42 | 17.7 | 7.54 | -1.04 | -88 |
| tt, 1.0 V, 27 C, typ | 3.85 | 31.85 | 0.27 | 5.85 | 0.15 | 2.9 | 0.25 | -0.07 | -31 |

## 6. Open points

The following points are not closed by these runs.

| Point | State |
|---|---|
| Own step at ff and fs, 70 C | 3.9 to 8.4 mV after five b_out-low cycles, against 2 mV. Its residue at the next edge is at most 0.34 mV |
| First fall after a long reset | off plates 0.30 to 0.46 V below VSS. Holding node 1 low in the ring's reset would avoid it |
| Node 1 off its rail at the b_out edge | 2 to 4.4 mV at the top codes in this bench's fixed timing. The DCO ring bench judges it with the ring's own timing |
| Carry error | 0.13 to 0.46 LSB from the off-plate parasitic in the schematic. The extracted bottom-plate wiring of the layout alone gives up to 2.04 LSB in cobank and 1.33 LSB in cmbank from the network solution (capacitor bank layout, section 7) |
| Mismatch and layout | not run |
