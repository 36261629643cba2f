# Whole-macro transient stops at the first tap edges

## Failure
The whole macro (grosc_analog with the bench's sensor, supplies and codes),
tt, 1.0 V, 27 C, schematic, stops with "Timestep too small" between 2.0 and
2.6 ms after enable (1.3 ms since the bias timer became a MIM capacitor and the rings start sooner), when the two rings, which start in phase from the same
reset, give their first tap edges. It stops in the loop bench (at 2.2 ms), in
the trim bench's characterisation runs and in hand runs of the same netlist.

## What was tried
Each line is one hand run of the same netlist with one change.

| Change | Result |
|---|---|
| rings, bias and banks only, b_out held by a source | runs 3 ms to the end |
| flip-flop removed, b_out held by resistors | stops at 2.36 ms |
| level shifters removed | stops at 2.02 ms |
| flip-flop and level shifters at L = 0.5 um | stops at 2.02 ms |
| tap buffers replaced by plain inverters | stops at 2.02 ms |
| sensor's ESD diodes removed | stops at 2.02 ms |
| gear or trap, reltol 1e-3 or 1e-4, maxord 1 | stops at 2.02 to 2.14 ms |
| gmin 1e-10, rshunt 1e10 or 1e14, klu, itl4 200 | stops at 2.02 to 2.12 ms |
| supply of 1 mOhm or 10 Ohm, with or without decoupling | stops at 2.02 to 2.56 ms |
| step cap of 200 ns instead of 2 us | stops at 2.18 ms |
| grosc_core alone, b_out held high through 10 kOhm, top codes | stops at 2.05 ms |
| linear 50 kOhm in place of the rhigh line resistors | stops at 3.04 ms |
| abstol 1e-10, vntol 1e-5, rshunt 1e11, reltol 2e-4 | stops at 2.02 to 2.14 ms |

No node leaves the rails at the stop. At that instant the SCO and DCO tap
buffers switch within a few ns of each other, so the flip-flop samples its D
input on its clock edge, and the floating bottom plates of the off bank bits
move with the DCO's loaded node.

A reduced bench of two tap buffers and the flip-flop, driven by 5 us ramps
from one 10 Ohm supply, was run over a grid of ten input offsets and edge
times. It stopped in 8 to 9 of the 10 cases with the flip-flop present or
absent, in 4 of 10 with the two tap buffers alone, and in none with one tap
buffer alone. The stop therefore needs two cells that switch at nearly the
same instant from one supply, and does not need the flip-flop. The model
parameter that causes it has not been found.

## State
Not fixed. A design that never lets a regenerative cell see a slow edge (a
faster squaring stage ahead of the flip-flop and level shifters) is the next
attempt; a Schmitt first stage in tapbuf alone was tried and still stopped at
2.04 ms. Every row that needs the locked loop is on the pending list with this
note as its reason. The loop bench must also check that b_out changes only
just after a DCO rising edge, since a wrong Newton solution can flip the
flip-flop without stopping the run.
