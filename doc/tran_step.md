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

## 7. History

The first loop deck ran `tran 100n`, which capped the step at 100 ns and
took about 29 000 time points and 156 s of CPU for 3 ms of one ring with
its bias. With the 2 us cap the same 2.2 ms start-up took 7.8 s. The first
comparison of settings, on the first cut, measured one ring's period
(+0.29 % at gear and reltol 1e-4 against 1e-5) and not the duty, which
depends only on the difference of the two rings' errors.
