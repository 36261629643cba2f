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
