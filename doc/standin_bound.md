# Error bound of the stand-in cards

## 1. Design

The stand-in cards are the kit's cards with the PSP gate current switched
off (note on the stand-in cards, section 1). Wherever a bench stops on the
kit's cards, its figures come from the stand-in cards, and this note bounds
what that costs. The bound comes from runs that both card sets complete:
the same ring-only deck of grosc_core, element for element, once on each
card set, with the same integration settings.

Each run is grosc_core at tt, 1.0 V and 27 C with codes Co 256 and Cm 64.
The DCO's b_out pin is held through 10 kOhm, low in one run with the SCO at
5.0 pF and high in the other with the SCO at 6.5 pF, so the two runs give
both SCO periods and both DCO periods. The SCO load is a plain capacitor.
Each ring's supply pin is brought out to a source of its own through 10 Ohm,
so that each ring's current reads apart, and the core is otherwise
grosc_core as written. The supply comes through 10 Ohm with 1 nF, IBIAS is
300 nA from a 1.2 V source, and EN and the codes come through 10 kOhm at
VDDL levels. The runs use gear with reltol 1e-4, trtol 1 and a 2 us step
cap.

Every figure is a mean over six whole cycles of the ring it belongs to,
from 1.0 ms after RUN, when the lines' start-up transient has decayed to
about 1 %. An operating point of a ring oscillator would mean nothing, so
the bias figures are averages over these cycles of the transient. A line's
offset is the line's voltage minus its diode's: NBS and NBD against the
NMOS diode (IBIAS), PBS and PBD against the PMOS diode node
(xcore.xbias.pdiode). A ring's current is the mean current of its own
supply source, which feeds its five stages, its tap buffer and its reset
devices. The duty follows from the periods as

    D = (T_sco - T_dco_low) / (T_dco_high - T_dco_low)

and a difference of duty is given in % of full scale as 100 dD / 0.6.

## 2. Use

`make standin-bound` builds the stand-in copy in STANDIN_CARDS, checks it
by its gate current, runs the four decks two at a time and prints the
tables of section 3. Its run folders are build/review/standin_bound/kit
and build/review/standin_bound/standin, and the netlists it ran are copied
to build/review/standin_bound/netlist with their checksums printed. A case
in which either card set stops is reported and left out, and the bench
then exits non-zero.

## 3. Results

The runs of `make standin-bound` are listed below. All four ran to their
end. The netlists were those of the project at the time, with the bias cell
that raises RUN at about 0.21 ms and opens its line bypass at about 0.38 ms
and stage_load with k = 6 (md5 bias.spice ed7ea96b, stage_load.spice
9e2ec9ad, stage.spice e6d397fb, tapbuf.spice 90133633, cobank.spice
95cc9f64, cmbank.spice 9aa4b4a2, ring.spice ae2b1370, grosc_core.spice
b699c71b).

| Run | Cards | SCO load | b_out | Result | CPU |
|---|---|---|---|---|---|
| kit_low | kit | 5.0 pF | low | ran | 352 s |
| kit_high | kit | 6.5 pF | high | ran | 321 s |
| standin_low | stand-in | 5.0 pF | low | ran | 363 s |
| standin_high | stand-in | 6.5 pF | high | ran | 342 s |

The bias figures of the two card sets are listed below, from the schematic.
The difference is the stand-in's figure minus the kit's.

| Figure | b_out | Kit cards | Stand-in cards | Difference |
|---|---|---|---|---|
| NBS offset | low | -10.487 mV | 0.015 mV | +10.501 mV |
| NBD offset | low | -10.528 mV | 0.000 mV | +10.528 mV |
| NBS - NBD | low | 0.041 mV | 0.015 mV | -0.027 mV |
| PBS offset | low | 3.345 mV | -0.028 mV | -3.373 mV |
| PBD offset | low | 3.395 mV | -0.015 mV | -3.410 mV |
| PBS - PBD | low | -0.050 mV | -0.013 mV | +0.037 mV |
| SCO current | low | 718.7 nA | 813.3 nA | +13.16 % |
| DCO current | low | 709.7 nA | 802.9 nA | +13.14 % |
| NBS offset | high | -10.399 mV | 0.003 mV | +10.402 mV |
| NBD offset | high | -10.408 mV | 0.021 mV | +10.429 mV |
| NBS - NBD | high | 0.009 mV | -0.018 mV | -0.027 mV |
| PBS offset | high | 3.333 mV | 0.002 mV | -3.332 mV |
| PBD offset | high | 3.385 mV | -0.027 mV | -3.412 mV |
| PBS - PBD | high | -0.052 mV | 0.029 mV | +0.080 mV |
| SCO current | high | 749.2 nA | 848.0 nA | +13.19 % |
| DCO current | high | 760.8 nA | 861.2 nA | +13.19 % |

The periods and the duty computed from them are listed below.

| Figure | Kit cards | Stand-in cards | Difference |
|---|---|---|---|
| SCO period, 5.0 pF | 21.6135 us | 18.7104 us | -2903 ns (-13.43 %) |
| SCO period, 6.5 pF | 22.7026 us | 19.6832 us | -3019 ns (-13.30 %) |
| DCO period, b_out low | 21.2814 us | 18.4171 us | -2864 ns (-13.46 %) |
| DCO period, b_out high | 23.1234 us | 20.0540 us | -3069 ns (-13.27 %) |
| duty at 5.0 pF | 0.18028 | 0.17919 | -0.18 % FS |
| duty at 6.5 pF | 0.77156 | 0.77347 | +0.32 % FS |

On the kit's cards the starvers' gate current, a few nanoamperes a line,
drops each NMOS line 10.4 to 10.5 mV below its diode across the 2 MOhm
resistor, and each PMOS line sits 3.3 to 3.4 mV above its diode, that is
nearer VDD. On the stand-in cards no current flows and the lines sit
within 0.03 mV of their diodes. The drops lower both rings' currents by
13.2 % and lengthen every period by 13.3 to 13.5 %, so no absolute period
or current from the stand-in cards stands for the kit's.

The drops are common to both rings. The ring-to-ring differences of the
offsets are 0.05 mV or less on either card set, and the stand-in moves them
by at most 0.08 mV. The duty is a ratio of period differences, so most of
the common error cancels in it. The stand-in reads the duty 0.18 % FS low
at 5.0 pF and 0.32 % FS high at 6.5 pF, so it widens the span from 0.5913
to 0.5943, a gain error of about 0.5 %. The bound of the stand-in at tt is
therefore 0.32 % FS on the duty, about 0.5 % on the span, and 0.08 mV on
the ring-to-ring line differences. The duty bound exceeds the 0.20 % FS
that the error budget gives the model against the transistors, so a
stand-in duty may serve for function, lock and timing, but not for the
error rows.

The ring-to-ring differences are not resolved below about 0.1 mV. The
same bench's means over six cycles move by up to 0.2 mV from one window to
the next (note on the review benches, section 8), which is four times the
0.027 mV of ring-to-ring threshold drift that the ratio-drift line of the
error budget allows.

## 4. Limits

The bound holds at tt, 1.0 V and 27 C only. The gate current grows steeply
with temperature and with the fast corner, and at ff and 70 C the kit's
cards give ring periods about 40 % longer than the stand-in cards (section
3 of the note on the review benches), so a stand-in figure at a hot or fast
corner carries an error far beyond the one bounded here.
