# Flip-flop race and false latch flips in transients

## Failure
In the first-cut whole-macro runs on the stand-in cards, b_out changed many
times away from a DCO rising edge (grosc design review of the architecture
plan, R13). The first-cut flip-flop made its clock phases with a chain of four
inverters, so on a rising edge its slave opened about two inverter delays
before its master closed.

## Cause
Two causes were found. The first is the phase order of the first cut, which
lets a D edge inside those two inverter delays pass both latches. The second
is the simulator. With the default truncation-error settings (trtol 7, chgtol
1e-14 C) ngspice accepted time steps in which a holding latch jumped to its
other state with no conducting path, while a 50 ns edge passed through
another gate of the cell. The charge tolerance of 10 fC exceeds the whole
charge swing of a node of a few femtofarads, so the error control never sees
such a jump. The step cap limits it only below about 2 ns.

The runs below used the new flip-flop, the cell deck dff_tb.sp at tt, 1.0 V,
27 C, gear and reltol 1e-4, schematic. Only the options line and the cards
were changed.

| Cards | Options | Q changes away from a rising edge | Stops |
|---|---|---|---|
| kit | default trtol and chgtol | 2 | 1, node ck, 162.5 us into the 2 ns pattern |
| stand-in (SWIGATE 0) | default trtol and chgtol | 5 | none |
| kit | trtol 1, chgtol 1e-18 | 0 | none |

In runs of the 50 ns pattern alone, from an earlier version of the same deck
with default trtol and chgtol, a 200 ns step cap gave 6 such changes, a 10 ns
cap gave 5 and a 2 ns cap gave none, at four times the CPU time. Every change
inspected came with a jump of ma or sa of more than 0.5 V within one accepted
step, and a rerun of one such stretch with a 1 ns cap kept the latch still.
With 2 ns edges no change was seen at any setting.

## Fix
The flip-flop is now a C2MOS master-slave pair clocked from one local inverter
pair, with the slave's clocked inverter fed from the master's output node
itself. During the overlap of the two phases only the pull-ups (rising edge)
or only the pull-downs (falling edge) of both latches conduct, and a change
of ma in that direction turns the slave's conducting half off. The cell decks
run with trtol 1 and chgtol 1e-18, which removed the false jumps at every
corner run without a step cap below 200 ns.

The first-cut flip-flop, run through the same corrected deck, passed at tt
(race margin 0.63 ns) and at ff, 1.1 V, 70 C (0.34 ns), with no Q change away
from a rising edge. The new cell has 0.94 ns and 0.54 ns at those corners.
Most of the b_out changes seen in the first cut were therefore probably
simulator jumps.

## State
Fixed in the cell decks. The whole-macro benches still run with the default
trtol and chgtol and a 2 us step cap, so their b_out counts can carry the same
false jumps until their options are changed and compared against a reference.
