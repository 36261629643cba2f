# Pattern memory of the DCO

## 1. Design

Each ring takes NB and PB from the shared diodes through its own 1 MOhm
rhigh resistor, and the starvers' own gates are the line capacitance. Every
starver that switches kicks its line with its gate charge, and the line's
average over a cycle depends on how long the cycle was. The DCO's cycle is
longer when b_out is high, so the DCO's lines, and with them its period,
depend on the b_out values of the cycles before the present one. The note
on bias line kicks and settling after RUN describes the kicks, and the
design review lists the memory as finding R25.

A period model that is linear in the present load cannot carry such a
memory. The pattern bench measures it: the DCO runs with b_out driven by
set patterns, and every cycle's period is compared with the static period
of the same b_out value. The figure is the largest deviation, expressed as
the duty error it would cause. A DCO period error dT moves the duty by
dT / (T_high - T_low), where T_high - T_low is the DCO's Cm step at the
corner, and 1 %FS is a duty of 0.006. Finding R25 lets the real-number
model leave the memory out only if it stays within 0.1 %FS.

## 2. Bench

benches/pattern.tcl writes the decks and runs them, two ngspice processes
at a time with one thread each, from the deck pieces of the ring-only
review benches (note on the review benches of the rings and the bias). The
deck is grosc_core with its rings, bias and both banks, codes Co 256 and
Cm 64, the supply through 10 Ohm, IBIAS 300 nA and EN rising at 10 us. The
integration is gear with reltol 1e-4, trtol 1 and `tran 1u STOP 0 2u`.
Every run goes on the kit's cards first and again on the stand-in cards if
it stops, and the printed figures name the card set of each run.

The SCO's node 1 carries 5.75 pF, and the SCO is held in reset for the
whole run. The core is grosc_core_split with the reset pins of the two
rings swapped, so that the bias's RUN releases the DCO while a bench source
holds the SCO. A free-running SCO kicks the shared diodes at its beat with
the DCO, about 24 DCO cycles at tt. A first version of the bench with the
SCO running (kit's cards, tt, run once by hand for 1.7 ms) showed the DCO's
static periods moving by some 10 to 20 ns peak to peak at that beat, 1 to
2 %FS, which has nothing to do with the pattern and would hide the
figures sought here. With the SCO held the static periods scatter by 0.12
to 0.32 ns rms.

b_out comes from bench logic clocked by the DCO's own tap, as the
flip-flop clocks it in the macro. An XSPICE adc_bridge turns the rising
edge of the DCO tap (v(dtap) at VDD / 2) into a digital clock, a ring of
d_dff flip-flops preset to one period of the pattern shifts on that clock,
and a dac_bridge with 5 ns edges drives b_out through the deck's 10 kOhm.
b_out therefore changes within 100 ns of the tap's rise, while node 1
rests at its low rail, as the grosc architecture requires in section 4,
and the measure checks it. The step run uses one flip-flop that samples a
level falling at a set time, so its single step also falls just after a
tap edge. The logic is part of the bench only, never of the IP.

The runs are listed below. Each window opens 0.6 ms after RUN, because
the DCO's period at tt comes within 5 ns of its final value only about
0.5 ms after RUN, as its lines recover through 1 MOhm.

| Run | b_out | Cycles in the windows |
|---|---|---|
| step | high until a set time, then low | 40 high before the step, 40 low from 0.6 ms after it, and the step response between |
| sixteen | sixteen cycles high, sixteen low | whole repetitions, 8 or more |
| alternating | high and low by turns | whole repetitions, 64 or more |
| one_in_four | one cycle high, three low | whole repetitions, 32 or more |

`make review-pattern` (`tclsh benches/pattern.tcl`) runs the bench at tt, and other corners can be
named on its command line (`tclsh benches/pattern.tcl ff`). The bench
writes a run list, build/pattern/CORNER/runs.txt, beside the waveforms,
and prints the report of the measure, and
`tclsh tcl/pattern.tcl build/pattern/tt/runs.txt` measures the same runs
again without simulating.

## 3. Measure

The measure is tcl/pattern.tcl, tested by tests/test_pattern.tcl. A DCO
cycle runs from one rising crossing of v(dtap) at VDD / 2 to the next, and
its b_out value is read at the tap's falling edge inside it. A b_out change
more than 100 ns from a rising tap edge fails the run, as does a missing or
garbled waveform, a RUN that does not rise exactly once, or a record that
does not follow its pattern at every cycle.

The static periods T_high and T_low are the means of the last 40 high
cycles before the step and the last 40 low cycles of the step run. The
cycles between the step and the low window are the step response. Each
periodic run is cut to whole repetitions of its pattern, and the cycles at
each place of the pattern are averaged. Every figure is the deviation of a
mean period from the static period of the same b_out value, in %FS as
defined in section 1, with its sign (positive for a longer period). The
table below names the figures of the report.

| Figure | Meaning |
|---|---|
| largest | the deviation of largest magnitude over the places of a pattern, or over the cycles of the step response |
| mean | the mean deviation over one repetition of the pattern, which is what the duty over whole repetitions sees |
| floor | the largest standard error of a deviation, from the scatter of the cycles at one place and of the static window |
| reach | the most cycles since a b_out change at which a deviation still exceeds 0.1 %FS |
| linear miss | the largest difference from the deviation that the step response predicts for the pattern |

The prediction treats the memory as linear in earlier b_out values. With
d(j) the step response j cycles after b_out falls, the kernel is
a(j) = d(j) - d(j + 1), and the period of cycle k deviates by the sum over
j of a(j) (b(k - j) - b(k)). The deviations of such a kernel sum to zero
over any repetition of a pattern.

## 4. Results

Every figure below comes from the schematic on the kit's cards, from one
run of `tclsh benches/pattern.tcl tt` and one of
`tclsh benches/pattern.tcl ff`, whose eight runs all ran to the end. The
static periods of the two corners are listed below. The drift between
the halves of each static window is 0.34 ns or less.

| Corner | T_high | T_low | Cm step | 1 %FS of duty |
|---|---|---|---|---|
| tt, 1.0 V, 27 C | 22.1431 us | 20.3669 us | 1.7761 us | 10.66 ns |
| ff, 1.1 V, 70 C, bcs passives | 30.0544 us | 27.6237 us | 2.4307 us | 14.58 ns |

The results of the runs are listed below, in %FS of duty. The cycles are
those of the step response for the step run and those of the whole
repetitions for the others, and CPU is the ngspice time of each run.

| Corner | Run | Cycles | Largest | At | Mean | Floor | Reach | Linear miss | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | step | 30 | +16.114 | first low cycle | | 0.011 | 15 | | 613 s |
| tt | sixteen | 288 | -17.245 | first high cycle | -0.017 | 0.013 | 15 | 1.197 | 1222 s |
| tt | alternating | 152 | -10.240 | high cycle | -0.062 | 0.006 | 1 | 0.493 | 681 s |
| tt | one_in_four | 156 | -14.996 | high cycle | -0.035 | 0.006 | 3 | 0.879 | 693 s |
| ff | step | 22 | +7.461 | first low cycle | | 0.010 | 8 | | 568 s |
| ff | sixteen | 320 | -8.597 | first high cycle | -0.001 | 0.007 | 8 | 1.142 | 1296 s |
| ff | alternating | 166 | +5.126 | low cycle | +0.057 | 0.002 | 1 | 0.298 | 732 s |
| ff | one_in_four | 168 | -7.251 | high cycle | +0.032 | 0.002 | 3 | 0.372 | 803 s |

The reach of a periodic pattern cannot exceed its longest run of equal
values, so the alternating and one-in-four figures are bounded by their
patterns. The step responses are listed below for selected cycles after
b_out falls, in %FS of duty.

| Corner | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 15 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +16.11 | +10.64 | +7.26 | +5.06 | +2.50 | +1.25 | +0.66 | +0.33 | +0.13 | +0.03 |
| ff | +7.46 | +3.93 | +2.12 | +1.18 | +0.41 | +0.15 | +0.07 | +0.01 | -0.01 | -0.01 |

A geometric decay fitted to the response falls by a ratio of 0.714 a cycle
at tt (first 19 cycles) and 0.579 at ff (first 10 cycles). In %FS the
memory is smaller at ff, although the gate current is largest there,
because its response is smaller in time (108.8 against 171.7 ns on the
first cycle), decays faster and is divided by a longer Cm step. The first
high cycle after sixteen low ones deviates more than the first low cycle
after sixteen high ones, by 7 % at tt (-17.25 against +16.11 %FS) and by
15 % at ff (-8.60 against +7.46 %FS). The later cycles differ by 4 % or
less at tt, and at ff the rising response is up to about 11 % the smaller
one from the second cycle on. The linear kernel from the falling step
predicts the other patterns within 1.2 %FS at both corners, and the
largest misses fall on the first cycle after a rising b_out.

## 5. Conclusion

The DCO's period depends on earlier b_out values by up to 17.2 %FS of duty
at tt and 8.6 %FS at ff on the kit's cards, about 170 and 86 times the
0.1 %FS that a model may leave out, with a noise floor of 0.013 %FS or
less. The real-number model must therefore carry the term. It takes the
form

    T(k) = T_low + b(k) (T_high - T_low) + sum over j >= 1 of a(j) (b(k - j) - b(k))

with T_low and T_high the static periods and a(j) the kernel of section 3,
taken at the model's corner. Its size and reach are listed below.

| Corner | Sum of a(j) | a(1) | Decay a cycle | Above 0.1 %FS for |
|---|---|---|---|---|
| tt | 171.7 ns (16.1 %FS) | 58.3 ns (5.5 %FS) | 0.71 | 15 cycles |
| ff | 108.8 ns (7.5 %FS) | 51.6 ns (3.5 %FS) | 0.58 | 8 cycles |

With one kernel the model misses the first cycle after a rising b_out by
up to 1.2 %FS. A kernel for each edge direction, from the rising and
falling steps of the sixteen-cycle pattern, may close most of that gap,
but it has not been tried.

The term nearly cancels over a repetition of each pattern: the mean
deviation is 0.062 %FS at most, inside 0.1 %FS. The mean duty over many
cycles therefore moves little, but each cycle's period is wrong by up to
17 %FS of duty without the term, so a model without it cannot follow the
transistors' b_out sequence cycle by cycle over the aligned windows in
which the two are compared. The other corners (ss and the crossings) have
not been run.

The bench measures the memory of the whole DCO and does not isolate its
cause. The bias lines are the expected store, but the banks' floating off
plates and the tap buffer's own lines settle over cycles too, and no run
has held one of them fixed to split the term between them.
