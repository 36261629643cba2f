# Whole-macro transient stops on the kit's cards

## 1. Failure

With the sign-off's settings (gear, reltol 1e-4, ngspice's default trtol 7 and chgtol 1e-14), the whole macro stops with "Timestep too small" on the kit's cards. The log names whatever failed its test first, most often the sensor's ESD diode (d.xsensor.xesd_vss.diodevss_2kv) or a supply node. The first cut stopped at its first tap edges. The reworked core stops at or just after RUN, about 0.21 to 0.23 ms after EN at tt. The kit's own sg13g2_dfrbp_1 shows the same stop in 2 of 28 cases of `make tool-stop` and none on the stand-in cards (note on the stand-in cards, section 5), which is the repeatable case that the tool rows of signoff/pending point at.

## 2. What was tried

Each line below is one hand run at tt, 1.0 V, 27 C, schematic, on the kit's cards with the settings above unless the line says otherwise.

| Run | Result |
|---|---|
| bias, both rings, four-stage starved tap buffers, b_out held low | ran to 0.7 ms, the end |
| as above, tap buffer of two starved stages and two plain inverters | stopped at 0.322 ms, where node 1 first reached its rail |
| as above, the two plain inverters removed | stopped at 0.391 ms |
| the first run with reltol 3e-4, or trtol 20, or vntol 1e-5, abstol 1e-10 and chgtol 1e-13 | stopped at 0.335 to 0.405 ms |
| whole macro with the first-cut flip-flop and level shifters | stopped at the RUN edge, 0.314 ms |
| as above, flip-flop reset tied high | stopped at the RUN edge |
| as above, flip-flop removed and b_out held | ran to 0.6 ms, the end |
| as above, every flip-flop and shifter device lengthened to 4 um | passed RUN, stopped at 0.760 ms |
| ring-only characterisation deck, under `signoff sim` | stopped at 0.314 ms |
| the same deck by hand with a 0.45 ms stop time | ran to its end |
| the same deck with every 0.13 um device lengthened to 1 um, or to 4 um | stopped at 0.383 and 0.315 ms |
| final cells, whole macro, trtol 7 with chgtol 1e-16, trtol 3 with chgtol 1e-16, trtol 7 with chgtol 1e-18 | stopped at 0.2157, 0.2152 and 0.2146 ms |
| final cells, whole macro, trtol 1 with chgtol 1e-15 | ran to 0.7 ms, the end |
| final cells, whole macro, trtol 1 with chgtol 1e-18 | ran to 1.2 ms, the end, in 612 s of CPU and 144 467 time points |

Whether a run stops turns on details such as the stop time of the transient and the init file, so the stop belongs to the simulation of the PSP cards' gate current, not to one node of the circuit. The only setting that carried every run tried is trtol 1, which tightens the truncation-error control and takes about five times the time points.

## 3. Fix

The sign-off's default settings still stop on the kit's cards, so the rows that need a whole-macro or ring-only run stand on signoff/pending as tool rows, with this note and `make tool-stop` as their case. The recorded corner runs use trtol 1 (section 4). The stand-in cards do not cure the stop on their own. With the final cells and the default settings, three of the six corner runs on the stand-in cards stopped as well (section 4).

## 4. Corner runs

`make loop-corners CARDS=kit OPTIONS=trtol=1` runs the loop deck at one load (benches/review/loop_load.sp) at tt, ss and ff and at 5.0 and 6.5 pF, mid codes, from enable.

The runs are listed below, each from EN through RUN, lock and the measured window, schematic, mid codes (Co 256, Cm 64), 6.3 ms on the kit's cards and 7.0 ms on the stand-in cards. The duty is counted over DCO cycles from the 17th cycle, or from the lock if later, over 256 cycles, or over what the run holds where it is shorter (marked). Late changes count b_out changes more than 100 ns after the latest rising DCO tap edge over the whole run, and the rail distance is node 1's at the Cm changes of the window. The CPU is ngspice's transient analysis time on a machine loaded with eight to twelve runs.

| Corner | Load | Cards, trtol | Result | Cycles | Lock | Duty | Late changes | Rail | Core power | CPU per cycle |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.0 V 27 C | 5.0 pF | kit, 1 | ran | 281 | 1 | 0.180 | 0 | 0.26 mV | 1.53 uW | 9.1 s |
| tt 1.0 V 27 C | 6.5 pF | kit, 1 | ran | 268 | 19 | 0.793 (cycles 13 to 268) | 0 | 0.26 mV | 1.59 uW | 9.0 s |
| tt 1.0 V 27 C | 6.5 pF | stand-in, 7 | ran | 308 | 1 | 0.727 | 74 | 995 mV | 1.80 uW | 5.8 s |
| tt 1.0 V 27 C | 5.0 pF | stand-in, 7 | stopped at 0.930 ms, node en | | | | | | | |
| ss 0.9 V 0 C | 5.0 pF | kit, 1 | stopped at 0.3385 ms, sensor ESD diode | | | | | | | |
| ss 0.9 V 0 C | 6.5 pF | kit, 1 | stopped at 0.3385 ms, sensor ESD diode | | | | | | | |
| ss 0.9 V 0 C | 5.0 pF | stand-in, 7 | stopped at 0.794 ms, node ibias | | | | | | | |
| ss 0.9 V 0 C | 6.5 pF | stand-in, 7 | stopped at 2.33 ms, node en | | | | | | | |
| ss 0.9 V 0 C | 5.0 pF | stand-in, 1 | ran, b_out held low | 351 | none | 0.000 | 0 | | 1.23 uW | |
| ss 0.9 V 0 C | 6.5 pF | stand-in, 1 | ran | 336 | 1 | 0.543 | 0 | 0.18 mV | 1.31 uW | 8.6 s |
| ff 1.1 V 70 C | 5.0 pF | kit, 1 | ran | 199 | 1 | 0.404 (183 cycles) | 0 | | 1.81 uW | |
| ff 1.1 V 70 C | 6.5 pF | kit, 1 | ran, b_out mostly high | 191 | none | 0.971 (175 cycles) | 0 | | 1.84 uW | |
| ff 1.1 V 70 C | 5.0 pF | stand-in, 7 | stopped at 2.62 ms, node en | | | | | | | |
| ff 1.1 V 70 C | 6.5 pF | stand-in, 7 | stopped at 1.70 ms, node en | | | | | | | |
| ff 1.1 V 70 C | 5.0 pF | stand-in, 1 | ran | 277 | 1 | 0.398 | 0 | 1.04 mV | 2.37 uW | 9.0 s |
| ff 1.1 V 70 C | 6.5 pF | stand-in, 1 | ran, b_out mostly high | 265 | none | 0.960 (249 cycles) | 0 | | 2.40 uW | |

With mid codes the loop leaves its range at ss and 5.0 pF and at ff and 6.5 pF, since the banks follow the capacitor corner and the sensor does not. Those runs hold b_out at one value, as an untrimmed converter must. The trimmed runs are not made yet. At tt on the kit's cards the span is 0.613 and the core power at most 1.59 uW. The sign-off's loop bench, which runs both loads in one session with stops of 6.4 and 7.0 ms, went through its 5.0 pF run and stopped at 6.351 ms in its 6.5 pF run (node en), in a CI run on a clean clone. The stand-in run with the default trtol shows 74 late b_out changes (counted then from the latest edge before each change) and a Cm change with node 1 at 1 V, the false latch jumps of the note on the flip-flop race, while every run with trtol 1 on either card set shows none. At ff the kit's cards give a mean DCO period of 31 us against 22 us on the stand-in cards, so the gate current through the 2 MOhm lines lowers the ring current by about a third at 70 C, an error of the stand-in far beyond its tt bound.

Both corners were therefore run again with codes that bring both loads within range, taken from the ring-only fits of the trim bench at that corner (note on the trim at the process corners). They are listed below, made with the same deck and a stop of 7.0 ms, or 10 ms on the kit's cards at ff, where the period is longer. Late changes here count b_out changes more than 100 ns from the nearest rising DCO edge, before or after it. At ff on the kit's cards the tap's rising edge takes 43.5 ns from 10 to 90 %, and b_out crosses mid-rail 0.5 to 0.6 ns before the tap does, so the first count, taken from the latest edge before each change, gave 108 for that run; every one of them lay within 0.6 ns of an edge.

| Corner | Load | Codes | Cards, trtol | Result | Cycles | Lock | Duty | Late changes | Rail | Core power | CPU per cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 0.9 V 0 C | 5.0 pF | Co 186, Cm 64 | stand-in, 1 | ran | 394 | 34 | 0.105 | 0 | 0.20 mV | 1.23 uW | 5.9 s |
| ss 0.9 V 0 C | 6.5 pF | Co 186, Cm 64 | stand-in, 1 | ran | 376 | 1 | 0.656 | 0 | 0.20 mV | 1.31 uW | 5.8 s |
| ff 1.1 V 70 C | 5.0 pF | Co 364, Cm 111 | kit, 1 | stopped at 5.519 ms, sensor ESD diode | | | | | | | |
| ff 1.1 V 70 C | 6.5 pF | Co 364, Cm 111 | kit, 1 | ran | 303 | 21 | 0.813 | 0 | 1.87 mV | 1.84 uW | 7.1 s |
| ff 1.1 V 70 C | 5.0 pF | Co 373, Cm 105 | stand-in, 1 | ran | 310 | 1 | 0.191 | 0 | 1.13 mV | 2.37 uW | 6.5 s |
| ff 1.1 V 70 C | 6.5 pF | Co 373, Cm 105 | stand-in, 1 | ran | 294 | 1 | 0.797 | 0 | 1.13 mV | 2.41 uW | 6.3 s |

Each run was made with `tclsh tcl/standin.tcl run loop_load CORNER -deck benches/review/loop_load.sp -post "tclsh benches/review/loop_load_post.tcl" -at csens=LOAD,co=CO,cm=CM` and `-cards kit` or the stand-in default, with tstop=10e-3 added on the kit's cards. The runner then stopped at its reading of the figures, on ngspice's line 'Stack = 0 bytes.', which it now passes over, so the figures above come from the same post script run again on each run's folder. The codes are no trim: at ss the fit's Cm slope was wrong in sign, so only Co was moved from mid code. At ff the kit's cards give the duty that their own fit predicts at 6.5 pF (0.813 against 0.800), and the stand-in cards the duties of their own fit (0.191 and 0.797 against 0.2 and 0.8). Every corner and load has now run from enable through lock and at least 256 measured cycles on one card set or the other, with no late b_out change: tt at both loads and ff at 6.5 pF on the kit's cards, ss at both loads and ff at 5.0 pF on the stand-in cards. The kit's cards stopped the ff run at 5.0 pF at 5.519 ms, after the run at mid codes had held 6.3 ms.

The first stand-in runs with the default trtol were made before the runner named its deck log run.log and before the decks printed 15 digits, so their figures above come from their own logs and records with repeated time points merged. At ss the kit's cards stop even with trtol 1, so the ss figures come from the stand-in cards with trtol 1.

## 5. The sign-off's loop bench after the bank change

The sign-off's loop bench (trtol 1, kit's cards, tt) stopped at 6.351 ms in
its 6.5 pF run in every CI run while each bank bit was one square MIM. After
the bits became units of the bit 0 size, the CI run on a clean clone of
commit 9ee8bcb carried both loads through: span 0.605 and core power
1.587 uW, both rows met. The circuit moved by less than 0.1 % of each bit,
so the stop follows the path of the integration rather than the circuit,
and another netlist may bring it back. The rows then fail CI, since they
have been met.
