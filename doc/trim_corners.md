# The trim bench at the process corners

## 1. Failure

The trim bench (benches/trim.tcl) characterises a die from two ring-only
runs at 27 C and 1.0 V, fits a period model, and trims both codes on that
model with the procedure of tcl/trim.tcl. Run by hand at ss and ff, outside
CI, it failed three ways. Every figure here is from the schematic.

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

Not made yet; the trim at the corners is the next work on the trim bench,
and until then its rows stand on pending as they were.

- The windows start after the lines have settled: the b_out step later,
  each window longer, or the b_out-high run held from RUN in a run of its
  own. The cost is CPU per point, counted against the budget of R19.
- The first solve leaves out a count at 0 or at the full count and starts
  from a Cm step instead; the refinement takes its sensitivity from the
  last two counts of each bank (a secant step) rather than from the
  proportional rule.
- The stand-in's operating point is an artefact of the cards with the gate
  current off; a stand-in run that needs rshunt says so in its log, and
  the bound of the stand-in is measured with and without it at tt.

The loop runs of the note on the whole-macro timestep stop (section 4) use
codes taken from these fits, Co 364 and Cm 111 at ff and Co 186 and Cm 64
at ss, only to bring both loads within range; they are not trims.
