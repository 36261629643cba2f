# Off-switch leakage of the first-cut banks

## Failure
The first cut switched every bank bit through a transmission gate of 1 um by
0.5 um devices, and the Cm fixed part through 4 um by 0.5 um devices, with a
code inverter or a b_out AND gate in front of each. At ff and 70 C one 1 um by
0.5 um NMOS leaks 7.0 nA with 1.1 V across it, and the 4 um one 36 nA. An off
4 fF plate then loses its charge within a microsecond of node 1's high rest,
and at the end of the next fall it clamps a little below VSS, so an off bit
loads node 1 nearly as an on bit does. The bank bench (ff, 1.1 V, 70 C, bcs
capacitors, schematic on the kit's cards, run on copies of the first-cut
netlists) read the Co LSB at 0.013 fF against 3.63 fF at bcs, the Co carry
error at 41 LSB, and Cm with b_out low at 160 fF instead of a few fF. At tt,
1.0 V, 27 C the same bench still read the Co LSB at 2.24 fF and a carry error
of 2.9 LSB, because the gates' junctions and overlaps put about 3 fF on each
off plate.

The -84 mV dip on off plates in the first cut is not charge injection. It is
the level where the switch's reverse subthreshold current during node 1's low
rest returns what leaked during the high rest, and it is reached whatever the
switch size. The PMOS half of each gate never conducted, since its source sat
at VSS.

## Fix
Every switch is an NMOS of the shortest length. In this process the 0.13 um
device leaks least: 0.27 nA at ff, 70 C and 1.1 V against 0.61 nA at 0.18 um
and 3.1 nA at 0.5 um (0.15 um wide, operating points on the kit's cards, run
by hand). Bits below 64 fF (Co) and 96 fF (Cm) take a stack of two, which
leaks 0.086 nA. The PMOS halves, code inverters and AND gates are gone, and
Cm is gated by one b_out switch under its fixed part, with each bit's code
switch in series above it. The banks drop from 98 to 25 transistors. The
figures after the fix are in the capacitor banks' datasheet, section 5.
