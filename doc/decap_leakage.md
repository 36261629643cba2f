# Gate leakage of the MOS decoupling on the bias lines

## Failure
The first bias cell decoupled each ring's NB and PB lines with thin-oxide MOS
capacitors (eight NMOS of 60 um x 100 um on NB, three on PB, plus PMOS on PB in
an earlier cut). A bias-only transient at tt, 1.0 V, 27 C (schematic, run by
hand) showed the lines settling 1.7 mV (NB) and 2.3 mV (PB) away from their
diodes through 50 kOhm, and 13 mV with PMOS decoupling through 200 kOhm. An
operating point of one 60 um x 100 um device gave 4.8 nA of gate current for
NMOS at 0.34 V and 22 nA for PMOS at 0.58 V. The leakage of both rings' NB
decoupling (about 38 nA a ring) was taken from the 300 nA into the NMOS diode,
so the mirror no longer set 300 nA in the starvers, and any mismatch of
leakage or resistance between the rings became a ratio error.

The same devices also stopped the whole-macro transient with "timestep too
small" (at 10 us for 100 um x 100 um devices, later for smaller ones); with
linear capacitors in their place the same runs went on.

## Fix
The decoupling is now cap_cmim: four 115 pF capacitors on each NB line and
two 75 pF on each PB line, 20 times the starver gate capacitance that each
line feeds (23 pF and 7.5 pF from an AC analysis at the bias point). MIM has
no gate current. The cost is area, about 0.3 mm2 for each NB line, which the
drawn core must place under or beside the starver arrays. A thick-oxide or
depletion-mode MOS capacitor with a small enough leakage is not yet found in
the kit.
