# Core cells: stage, stage_load, bias and the rings

## 1. Design

Both rings are the SPICE subcircuit ring: stage_load drives node 1, where the sensor or the banks sit, and four stages drive nodes 2 to 5, each loaded by a 1 pF cap_cmim dummy. A tapbuf on node 4 gives the tap and its complement. The bias cell mirrors the tag's 300 nA into one NMOS diode and a 100 nA PMOS branch, and feeds each ring its own NB and PB lines through 1 MOhm rhigh resistors. No MIM decoupling sits on the lines, so the bias cell holds no decoupling area at all.

The devices of the leaf cells are listed in the next table. Every starver and diode is a stack of in-range units, because the single long device of the first cut differs from the stack by 1 to 40 % in the cards (note on devices outside the model's range, section 2).

| Cell | Device | Size | Reason |
|---|---|---|---|
| stage | NMOS starver | ten 3.8/10 um in series | 380 um2 for 0.2 mV sigma(Vt) at 300 nA |
| stage | PMOS starver | two 6/10 um in series | 120 um2 for 0.2 mV sigma(Vt) |
| stage | switches | 1/1 um | deep triode at 300 nA, 10 fF on the previous node |
| stage_load | starvers | the unit stacks with six fingers a device | k = 6, see section 3 |
| stage_load | switches | 6/1 um, six fingers | deep triode at 1.8 uA |
| bias | NMOS diode | the NMOS starver stack | 1:1 mirror |
| bias | PMOS branch | ten 1.27/10 um NMOS, two 2/10 um PMOS | 100 nA at the starvers' density |
| bias | timer | 5 pF cap_cmim, ten 0.15/10 um NMOS sink | about 13 nA once the bias is up |
| bias | line resistors | rhigh 0.5/312 um, four | 1.0 MOhm each at 27 C, matched and interleaved |

## 2. Start-up

While EN is low, the bias holds the NMOS lines at VSS and the PMOS lines at VDD, the timer ramp sits at VDD, and RUN is low. RUN low holds every ring node (node 1, 3 and 5 high, node 2 and 4 low) and every tapbuf stage output, so no node floats while its starvers are off, and it holds the flip-flop in reset. Once EN rises, the ramp falls and passes two starved Schmitt stages. The first raises RUN near 0.4 V of ramp, which releases the rings and the flip-flop. The second, near 0.17 V, opens the bypass switches across the line resistors. The rings therefore run on bypassed lines for a while, and the lines settle at their running average through the diodes rather than through 1 MOhm.

The start-up times are listed below, from a ring-only run of grosc_core (stand-in cards, tt, 1.0 V, 27 C, schematic, 5.0 pF, run by hand, deck of doc/line_kicks.md with the final bias).

| Event | Time after EN |
|---|---|
| RUN rises | 0.212 ms |
| bypass opens | 0.382 ms |
| both ring periods within 0.1 % of their final value | about 0.49 ms |

## 3. Loaded node

The architecture sets k = 4 unit starvers a side in stage_load. With the stacked starvers the clock edge came only about 0.2 us after node 1 reached its rail, and node 1 was still 2.7 mV above it at the b_out falls (whole macro, stand-in cards, tt, 5.0 pF, first-cut flip-flop lengthened to 4 um, run by hand). The starver stack's triode tail sets that residue. With k = 6 the same run gave 0.10 to 0.36 mV at every steady Cm change. stage_load is therefore built with k = 6, which shortens the period by about 9 % and raises the core current in proportion.

## 4. Open points

The lines carry large kicks of the starvers' own gate charge (note on bias line kicks and settling after RUN), and the DCO's period depends on the recent pattern of b_out (note on the pattern memory of the DCO). With the 1 MOhm lines the two shared diode nodes carry 10 to 20 mV of both rings' kicks. The R3 benches measure what reaches the other ring.
