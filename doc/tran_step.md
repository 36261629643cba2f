# Integration settings of the ring-only runs

## 1. Design

The ring-only runs of grosc_core use gear integration with reltol 1e-4 and
`tran 1u STOP 0 2u`, a 1 us print step and a 2 us step cap that the
truncation-error control shortens on every edge. The setting is chosen by
the duty error it causes against a reference run at reltol 1e-5, which the
error budget allows 0.08 % FS, as the grosc architecture lays down in
section 3 (CPU) and the design review in finding R20. The duty is computed
from the measured periods, so it is continuous and resolves far less than
the 0.65 % FS step of a 256-cycle count. `make review-tran` runs the
comparison (benches/review/tran_settings.tcl) and prints the tables of
section 3.

## 2. Bench

Each run is the ring-only deck of grosc_core, the rings bench deck with
b_out driven through 10 kOhm, at tt, 1.0 V and 27 C with codes co 256 and
cm 64, schematic, on the stand-in cards. EN rises at 10 us and RUN at
about 221.8 us. b_out is low until 0.85 ms and high from then on, and the
run stops at 1.2 ms. The measurement windows, which begin after the lines
have settled (note on bias line kicks and settling after RUN, section
1), are listed below.

| Window | From | To | b_out |
|---|---|---|---|
| low | 0.50 ms | 0.85 ms | low |
| high | 0.90 ms | 1.20 ms | high |

Each period is the mean over one window, from the first to the last rising
crossing of v(stap) or v(dtap) at 0.5 V inside it. Each DCO period is taken
as a ratio to the SCO period of its own window, as the characterisation
does, which cancels the drift common to both rings. With r_low and r_high
the two ratios, the duty is D = (1 - r_low) / (r_high - r_low), and the
error of a setting is 100 * (D - D_ref) / 0.6 in % FS. CPU is ngspice's
transient analysis time from `rusage all`, and the time points are its
transient time points. Each run has its own folder under
build/review/tran, whose .spiceinit sets one thread and loads the kit's
four OSDI files with nothing on sourcepath. Two runs go at a time.

## 3. Results

The figures of the second run of `make review-tran` are listed below. A
first run gave the same periods, duties, time points and stops, and CPU
times within 14 % (241.5, 230.9, 136.4, 134.2, 28.5 and 118.6 s in the
order of the table), since the CPU time moves with the load on the
machine. All come from the schematic on the stand-in cards.

| reltol | SCO load | T_sco low | T_sco high | T_dco low | T_dco high | Duty | Error | CPU | Time points |
|---|---|---|---|---|---|---|---|---|---|
| 1e-5 | 5.0 pF | 18.7080 us | 18.7005 us | 18.4122 us | 20.0202 us | 0.183037 | reference | 264.0 s | 64 494 |
| 1e-5 | 6.5 pF | 19.7042 us | 19.6736 us | 18.4077 us | 20.0205 us | 0.788638 | reference | 267.9 s | 62 443 |
| 1e-4 | 5.0 pF | 18.7126 us | 18.7052 us | 18.4170 us | 20.0243 us | 0.182977 | -0.0099 % FS | 130.8 s | 31 798 |
| 1e-4 | 6.5 pF | 19.7100 us | 19.6791 us | 18.4125 us | 20.0263 us | 0.788644 | +0.0010 % FS | 126.8 s | 31 059 |
| 3e-4 | 5.0 pF | stopped | | | | | | 27.6 s | 2 362 |
| 3e-4 | 6.5 pF | 19.7172 us | 19.6908 us | 18.4258 us | 20.0372 us | 0.788264 | -0.0623 % FS | 118.0 s | 21 031 |

The run at reltol 3e-4 and 5.0 pF stopped with "Timestep too small" at
328.01 us, about 106 us after RUN, where ngspice named the sensor's
ground ESD diode (d.xsensor.xesd_vss.diodevss_2kv). It stopped at the same
point in both runs of the bench.

Each setting also ran once on the kit's cards, the same deck at 5.0 pF.
Every run stopped at about 215 us, before the 221.8 us at which RUN rises
on the stand-in cards, at the same points in both runs of the bench. The
stops and the CPU of the second run are listed below.

| reltol | Stop | Element named | CPU | Time points |
|---|---|---|---|---|
| 1e-5 | 215.30 us | d.xsensor.xesd_vss.diodevss_2kv | 4.3 s | 216 |
| 1e-4 | 214.83 us | d.xsensor.xesd_vss.diodevss_2kv | 3.8 s | 178 |
| 3e-4 | 215.47 us | d.xsensor.xesd_vss.diodevss_2kv | 3.7 s | 167 |

## 4. Choice

Gear with reltol 1e-4 is chosen. Its worst duty error is 0.0099 % FS, an
eighth of the 0.08 % FS line, and it takes 0.47 to 0.58 of the
reference's CPU over the two runs. The periods move by +0.02 to +0.03 % at
this setting, but both rings move together, so the duty moves far less.
Reltol 3e-4 is not usable, because it stopped at 5.0 pF. Where it ran, at
6.5 pF, it saved only 7 to 12 % of CPU against 1e-4, and its duty error of
0.062 % FS left little of the budget. Reltol 1e-3 was not run.

## 5. Limits

The comparison holds for the stand-in cards only, because every run on the
kit's cards stops before RUN. It covers one corner (tt, 1.0 V, 27 C) and
mid codes, and the 2 us step cap was not varied. The reference at reltol
1e-5 is taken as the true duty.

At reltol 1e-4 a ring-only run costs 2.5 to 2.7 CPU-seconds per DCO cycle,
counting all 51 DCO cycles of the 1.2 ms run. That is above both the aim of
0.45 and the ceiling of 1 CPU-second per DCO cycle that the architecture
sets in section 3 (CPU), so the integration setting alone does not meet
that budget.

## 6. Truncation-error tolerance of the whole-macro runs

The comparison above keeps ngspice's default trtol of 7. The whole macro on the kit's cards stops near RUN at trtol 7, 3, 2 and 1.5 (0.2148 to 0.2157 ms, hand runs at tt, 5.0 pF, final cells) and runs with trtol 1 (note on the whole-macro transient stop). With the default trtol the stand-in cards also gave 74 false b_out changes in a run at tt and 6.5 pF, the latch jumps of the note on the flip-flop race, and none with trtol 1. The loop bench therefore runs with trtol 1. Its duty error against a tighter reference was not measured. A whole-macro run with trtol 1 costs about 9 CPU-seconds per DCO cycle on a machine loaded with eight to twelve runs (kit's cards, tt, 281 cycles in 2568 s), and a trimmed point at that cost would take about 200 s of ring-only characterisation (stand-in cards, default trtol) and about 43 CPU-minutes of whole-macro run, against the aim of 2.5 and the ceiling of 6 CPU-minutes.

## 7. Method and truncation-error tolerance

### 7.1 Bench

The bench of section 2 was extended so that a setting is an integration
method, a reltol and a trtol, and so that it runs on the kit's cards, the
stand-in cards or both (`tclsh benches/review/tran_settings.tcl kit
standin`). The deck, windows, duty and error are those of section 2, now
with the trtol of the setting on the deck's `.option` line. Every run below
used the netlists with the 1 MOhm bias line resistors (rhigh 0.5/312 um),
whose checksums the bench printed and which were the same in every run. The
settings are listed below, the reference first. Sections 2 to 5 record the
bench's earlier form, which varied reltol alone at the default trtol of 7
on the stand-in cards.

| Method | reltol | trtol | Use |
|---|---|---|---|
| gear | 1e-5 | 1 | reference |
| gear | 1e-4 | 1 | the loop bench's present setting |
| trap | 1e-4 | 1 | candidate |
| gear | 1e-4 | 3 | candidate |
| trap | 1e-4 | 3 | candidate |

A setting may be taken only if it ran at both loads with a worst duty error
within 0.08 % FS, and every setting at least as fine in method, reltol and
trtol did too. Gear counts as finer than trap, since trap is the step away
from the reference's method. A coarse setting that passes after a finer one
failed passes by a cancellation of errors, so it is not taken. Of the
settings that may be taken, the one with the fewest transient Newton
iterations over both loads is chosen. Iterations are used rather than CPU
because the CPU time of a run moves with the load on the machine, which
was shared with other runs throughout.

### 7.2 Kit's cards

The bench ran twice on the kit's cards (`tclsh
benches/review/tran_settings.tcl kit`), two runs at a time. Both gave the
same periods, duties, time points, iterations and stops, and the table
below lists the first. In the second, the CPU of the runs longer than a
minute was 0.81 to 0.99 of the first, and that of the short stopped runs
0.49 to 0.87. All figures come from the schematic on the kit's cards.

| Method | reltol | trtol | SCO load | T_sco low | T_sco high | T_dco low | T_dco high | Duty | Error | CPU | Time points | Iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gear | 1e-5 | 1 | 5.0 pF | 20.7111 us | 20.7262 us | 20.3961 us | 22.1859 us | 0.177626 | reference | 485.5 s | 101 888 | 307 275 |
| gear | 1e-5 | 1 | 6.5 pF | 21.7724 us | 21.7866 us | 20.3897 us | 22.1868 us | 0.775671 | reference | 453.8 s | 99 492 | 300 139 |
| gear | 1e-4 | 1 | 5.0 pF | stopped at 391.85 us | | | | | | 110.6 s | 9 804 | |
| gear | 1e-4 | 1 | 6.5 pF | 21.7709 us | 21.7857 us | 20.3880 us | 22.1858 us | 0.775703 | +0.0053 % FS | 262.1 s | 53 251 | 170 006 |
| trap | 1e-4 | 1 | 5.0 pF | stopped at 215.05 us | | | | | | 5.5 s | 202 | |
| trap | 1e-4 | 1 | 6.5 pF | stopped at 390.95 us | | | | | | 93.9 s | 7 156 | |
| gear | 1e-4 | 3 | 5.0 pF | stopped at 214.79 us | | | | | | 8.3 s | 193 | |
| gear | 1e-4 | 3 | 6.5 pF | stopped at 214.79 us | | | | | | 6.4 s | 193 | |
| trap | 1e-4 | 3 | 5.0 pF | stopped at 214.49 us | | | | | | 4.8 s | 176 | |
| trap | 1e-4 | 3 | 6.5 pF | stopped at 214.49 us | | | | | | 8.8 s | 176 | |

Every stop was "Timestep too small", and ngspice named the sensor's ground
ESD diode (d.xsensor.xesd_vss.diodevss_2kv) each time. RUN rose at
216.89 us on these cards, so the stops at 214.5 to 215.1 us come just
before RUN, and those at 391 us about 175 us after it. The reference took
9.7 to 10.3 CPU-seconds per DCO cycle and the present setting 5.6 at
6.5 pF, counting every DCO cycle of the 1.2 ms run.

Only the reference ran at both loads, so no setting is taken on the kit's
cards. The present setting stopped this deck at 5.0 pF, so its duty error
at that load is not measured on the kit's cards. At 6.5 pF it is +0.0053 %
FS.

### 7.3 Stand-in cards

The same settings ran once on the stand-in cards (`tclsh
benches/review/tran_settings.tcl standin`), one run at a time, with the
copy of the cards checked for a gate current of exactly 0. Every run ran
to its end, and the figures are listed below. They come from the
schematic on the stand-in cards.

| Method | reltol | trtol | SCO load | T_sco low | T_sco high | T_dco low | T_dco high | Duty | Error | CPU | Time points | Iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gear | 1e-5 | 1 | 5.0 pF | 18.7158 us | 18.7084 us | 18.4186 us | 20.0443 us | 0.181948 | reference | 435.6 s | 108 867 | 327 892 |
| gear | 1e-5 | 1 | 6.5 pF | 19.6935 us | 19.6831 us | 18.4257 us | 20.0492 us | 0.775836 | reference | 443.2 s | 106 197 | 319 669 |
| gear | 1e-4 | 1 | 5.0 pF | 18.7136 us | 18.7065 us | 18.4165 us | 20.0428 us | 0.181832 | -0.0194 % FS | 275.5 s | 58 399 | 185 912 |
| gear | 1e-4 | 1 | 6.5 pF | 19.6922 us | 19.6824 us | 18.4243 us | 20.0486 us | 0.775822 | -0.0023 % FS | 240.1 s | 56 642 | 180 332 |
| trap | 1e-4 | 1 | 5.0 pF | 18.7124 us | 18.7049 us | 18.4153 us | 20.0410 us | 0.181849 | -0.0165 % FS | 184.9 s | 42 453 | 143 088 |
| trap | 1e-4 | 1 | 6.5 pF | 19.6905 us | 19.6802 us | 18.4226 us | 20.0462 us | 0.775934 | +0.0163 % FS | 188.7 s | 41 341 | 139 542 |
| gear | 1e-4 | 3 | 5.0 pF | 18.7177 us | 18.7109 us | 18.4211 us | 20.0476 us | 0.181554 | -0.0656 % FS | 182.9 s | 41 364 | 141 569 |
| gear | 1e-4 | 3 | 6.5 pF | 19.6965 us | 19.6864 us | 18.4288 us | 20.0525 us | 0.775859 | +0.0039 % FS | 195.7 s | 40 178 | 137 059 |
| trap | 1e-4 | 3 | 5.0 pF | 18.7147 us | 18.7077 us | 18.4176 us | 20.0442 us | 0.181798 | -0.0249 % FS | 147.6 s | 29 842 | 112 623 |
| trap | 1e-4 | 3 | 6.5 pF | 19.6934 us | 19.6827 us | 18.4253 us | 20.0488 us | 0.775877 | +0.0068 % FS | 164.9 s | 28 694 | 108 499 |

On the stand-in cards every setting stays within the 0.08 % FS line, and
the bench chose trap with trtol 3, at 0.60 of the present setting's
iterations and a worst error of -0.0249 % FS. Gear with trtol 3 came
closest to the line, at -0.0656 % FS at 5.0 pF. These figures show what
the settings cost in accuracy where the gate current is off. They do not
carry over to the kit's cards, on which the same settings stopped.

### 7.4 Whole macro with trap

No setting was taken on the kit's cards, so no faster setting was run as
the loop bench. To see whether the method alone would help the whole macro,
trap with reltol 1e-4 and trtol 1 ran once as the loop bench's single-load
deck (benches/review/loop_load.sp) at tt on the kit's cards, one process a
load, through tcl/standin.tcl. The method was set by `option method=trap
trtol=1` in the control section of a run-time copy of the deck. It could
not be given through the `-options` argument, because those options follow
the sign-off's own `method=gear` on the same `.option` line, and ngspice 45
keeps the first value of a name given twice on one line. The results are
listed below, beside the 6.5 pF run of the sign-off's loop bench
(benches/loop.tcl) with the present setting, which ran on the same machine
at the same time and is read from its log and waveform.

| Run | Load | Result | DCO cycles | Late b_out changes | CPU per cycle | Iterations per cycle | Time points per cycle |
|---|---|---|---|---|---|---|---|
| trap, reltol 1e-4, trtol 1 | 5.0 pF | stopped at 215.05 us | 0 | | | | |
| trap, reltol 1e-4, trtol 1 | 6.5 pF | stopped at 5.205 ms | 228 | 0 | 11.1 s | 6 439 | 925 |
| gear, reltol 1e-4, trtol 1 (loop bench) | 6.5 pF | ran to 7.0 ms | 311 | 0 | 8.6 s | 4 146 | 1 271 |

Both trap runs stopped with "Timestep too small" at the sensor's ground
ESD diode. The waveform that ngspice wrote up to the stop at 6.5 pF was
read with the loop measure's cycle, lock and late-change functions. The run
locked at cycle 1 and gave 125 ones in its last 160 cycles (0.781), against
0.78125 over 256 cycles in the loop bench's run. Its span and core power were not measured, because the 5.0 pF run
stopped and the loop measure needs 272 cycles. Where it ran, trap took
fewer time points than gear but 55 % more Newton iterations per cycle, and
about 1.3 times the CPU per cycle.

### 7.5 Choice

No faster setting is taken, and the loop bench keeps gear with reltol 1e-4
and trtol 1. On the kit's cards every coarser setting stopped the
ring-only deck at one load or both, and trap also stopped the whole macro
at both loads and cost more per cycle where it ran. The CI time of the
loop bench is therefore not reduced by an integration setting. The
comparison covers tt, 1.0 V and 27 C at mid codes. Whether a run on the
kit's cards stops turns on details such as the stop time (note on the
whole-macro transient stop), so the present setting, which stopped this
ring-only deck at 5.0 pF, still carried the loop bench's own run at that
load to its end.

## 8. History

The first loop deck ran `tran 100n`, which capped the step at 100 ns and
took about 29 000 time points and 156 s of CPU for 3 ms of one ring with
its bias. With the 2 us cap the same 2.2 ms start-up took 7.8 s. The first
comparison of settings, on the first cut, measured one ring's period
(+0.29 % at gear and reltol 1e-4 against 1e-5) and not the duty, which
depends only on the difference of the two rings' errors.
