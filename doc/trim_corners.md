# The trim bench at the process corners

## 1. Failure

The trim bench (benches/trim.tcl) characterises a die from two ring-only
runs at 27 C and 1.0 V, fits a period model, and trims both codes on that
model with the procedure of tcl/trim.tcl. Run by hand at ss and ff, outside
CI, with the windows and procedure of that time, it failed three ways. Every figure here is from the schematic.

- `tclsh tcl/standin.tcl run trim ss` on the stand-in cards: the operating
  point failed at the first time point ('Timestep too small; initial
  timepoint', d.xsensor.xesd_vss.diodevss_2kv), after dynamic gmin, true
  gmin and source stepping had failed.
- The same with `-options rshunt=1e12`, and `run trim ff -cards kit`: both
  ring-only runs ran to their end, and trim::run stopped with 'trim did
  not settle within 8 passes' (last codes Co 186, Cm 0 at ss; Co 364,
  Cm 110 at ff).
- On the stand-in cards at ff the trim settled in 4 passes: offset
  34.72 %FS, co_spare 138, cm_spare 22, codes Co 373, Cm 105, 268 s of CPU.

## 2. Causes

**Operating point.** With EN low the bias holds PB at VDD and NB at VSS,
so the PMOS starver stacks of every ring stage and tap stage, and the
PMOS stacks of the bias's Schmitt stages, are off from end to end. The
nodes inside those stacks (pu1, up, tp2, tp4 in the rings; hp, jp, pq1,
hx, jx in the bias) are then held only by leakage. On the kit's cards the
gate current holds them within 0.04 V of VDD and the operating point
converges; with the gate current off, at ss, they are set by subthreshold
leakage ratios alone and Newton does not converge. A run with rshunt =
1e12 converged and put them at 0.01 to 0.68 V. Those nodes lie between two
off devices and take their DC value from leakage in silicon too; they
carry no signal while EN is low.

**Characterisation window.** ring_periods takes the b_out-low periods from
0.28 ms after RUN to the b_out step at 0.75 ms, and the b_out-high periods
from two DCO cycles after the step to 1.0 ms. Read from the run files
(build/standin/trim/*/rings_0.txt), the DCO period still rises after the
step: at tt on the stand-in cards from 19.833 us in the first cycle to
20.037 us at 1.0 ms, and at ss from 20.880 to 21.135 us, still rising,
while the b_out-low periods before the step stay within 0.03 us. The
two-point fit then
gave a Cm slope of the b_out-high step of -1.84 ns a code at ss, against
+4.51 ns a code at tt: more Cm would shorten the b_out-high period, which
no circuit does, and the trim drove Cm to 0.

**Refinement.** At ff on the kit's cards the first solve used the count at
6.5 pF and mid codes, which is the full count (4096), so it took Cm the
wrong way, to 52. Each later Cm step assumes that the b_out-high step is
proportional to the whole Cm, while on this die the fitted step has a
fixed part as large as the Cm part, so each step went about half way:
Cm 57, 83, 96, 103, 107, 108, 109, 110, 111. With 20 passes it settled in
10, at Co 364 and Cm 111, model duties 0.201 and 0.800.

## 3. Fix

- The windows start after the lines have settled. The b_out step comes at
  1.3 ms, the b_out-low window opens 0.75 ms after RUN and the b_out-high
  window 0.3 ms after the step, and each run stops at 1.75 ms. Read from the
  kit's cards at tt, the DCO period still rose 3 % over the 0.35 ms after the
  bypass opened, at a time constant near 0.15 ms, the 2 MOhm of each line
  against the gates of its starvers. Each characterisation costs 1.75 times
  its CPU before.
- The first solve leaves Cm as it is when a count reads 0 or the full count,
  and takes the low-point duty from the high count and the aimed span when
  the low count reads 0.
- Each Cm step scales the drawn sensitivity by the one that two passes'
  counts at 6.5 pF show, less the share of the Co step between them
  (trim::cm_scale). Steps of under two codes keep the old scale.
- The stand-in run at ss takes rshunt = 1e12 (`-options rshunt=1e12`), whose
  1 pA per volt the lines of 2 MOhm and the rings' 300 nA do not feel. It is
  named in the run's own label.

tests/test_trim.tcl gained a die whose Cm units carry 0.57 of their drawn
share of the step, with the full count at mid codes, which the procedure
before the change left 1.3 codes short of its Cm in 8 passes, a die whose
low count reads 0 at mid codes, and known answers of the sensitivity scale.
tests/test_macro.tcl gained a record whose DCO settles only 0.25 ms after
the step and 0.7 ms after RUN, on which windows that open sooner read the
unsettled periods.

## 4. Results

The trim bench was run again on each card set with the changes above, at
27 C and 1.0 V with each process's capacitor and resistor corner, by
`tclsh tcl/standin.tcl run trim CORNER` with `-cards kit -options trtol=1` on
the kit's cards. Every run settled, and the figures are listed below.

| Process | Cards | Offset at mid codes | Trimmed Co, Cm | co_spare | cm_spare | CPU |
|---|---|---|---|---|---|---|
| tt | kit, trtol 1 | -3.33 %FS | 245, 57 | 245 | 57 | 840 s |
| tt | stand-in | -3.64 %FS | 243, 61 | 243 | 61 | 535 s |
| ss | stand-in, rshunt 1e12 | -33.3 %FS, the duty clipped at 0 | 143, 25 | 143 | 25 | 477 s |
| ff | kit, trtol 1 | +33.29 %FS | 374, 103 | 137 | 24 | 768 s |
| ff | stand-in | +33.23 %FS | 365, 108 | 146 | 19 | 561 s |

At tt the two card sets agree within 0.31 %FS of offset and 2 and 4 codes.
At ff they differ by 9 Co and 5 Cm codes, where the gate current slows the
rings by about a third (note on the whole-macro timestep stop, section 4).
The kit's cards stop the ss runs at RUN even with trtol 1 (review benches
note, section 9). The spare codes are far above the one that the
specification asks, at these three dies; the mismatch samples and the other
points of the trim bench are not run yet, and the sign-off's trim bench,
which keeps the default trtol, still stops on the kit's cards.

## 5. Trimmed points on the stand-in cards

The sign-off's trimmed bench stops on the kit's cards in its ring-only
characterisation, so its points were run on the stand-in cards, one point
a command, as `STANDIN_CARDS=FOLDER tclsh tcl/standin.tcl run trimmed tt
-at "csens=C,vdd=V,temp=T"`, with `-options "trtol=1"` where the default
stopped. Each point characterises the die at 27 C and 1.0 V, trims it
(Co 243 and Cm 61 at tt on the stand-in cards, as in section 4), and runs
the whole macro at the point. The figures are those of the rows error
(err_pct, 2 %FS), startup (lock_cycle, 64 cycles) and conversion_time
(conv_ms, 50 ms, asked at 6.5 pF only). The points run are the ends of the
span at the two extremes of supply and temperature, and 6.5 pF at 0.9 V
and 70 C, at tt only, and are listed below. The runs at 6.5 pF and 0.9 V simulated the bank bits as
units (capacitor bank layout, section 5), the others the netlists of the
review benches' note, section 2, with each bit one square MIM.

| Csens | VDD | Temperature | Integration | err_pct | lock_cycle | conv_ms | CPU |
|---|---|---|---|---|---|---|---|
| 5.0 pF | 1.1 V | 70 C | default | +0.52 %FS | 1 | 22.67 | 1560 s |
| 6.5 pF | 1.1 V | 70 C | default | +2.08 %FS | 24 | 23.88 | 1471 s |
| 5.0 pF | 0.9 V | 0 C | default | stopped at 1.51763 ms, node en, in the whole-macro run | | | |
| 5.0 pF | 0.9 V | 0 C | trtol 1 | -0.13 %FS | 1 | 16.17 | 2975 s |
| 6.5 pF | 0.9 V | 0 C | default | stopped at 0.2219 ms, node en, in the whole-macro run | | | |
| 6.5 pF | 0.9 V | 0 C | trtol 1 | +0.13 %FS | 1 | 17.02 | 3038 s |
| 6.5 pF | 0.9 V | 70 C | default | stopped at 4.143 ms, node xbias.pdiode, in the whole-macro run | | | |
| 6.5 pF | 0.9 V | 70 C | trtol 1 | +0.13 %FS | 1 | 17.46 | 2618 s |

Every point that ran locked within 24 cycles and converts in under 24 ms
at 6.5 pF.
The error at 6.5 pF, 1.1 V and 70 C misses the 2 %FS line by 0.08 %FS,
while at 0.9 V and 70 C the same load reads +0.13 %FS. The two runs
differ in their integration and in the bank netlists as well as in the
supply, and that difference was not run apart.
These are stand-in figures. The stand-in's bound of 0.32 %FS on the duty
holds at tt, 1.0 V and 27 C only (note on the error bound of the stand-in
cards, sections 3 and 4), and at 70 C the gate current that the stand-in
leaves out grows, so the error figures at 70 C are not bounded. The other
points of the error row (the inner loads, 5.0 pF at 0.9 V and 70 C, and
1.1 V with 0 C), the ss and ff corners and the mismatch
samples of error_mismatch are not run.
