# Stand-in cards

## 1. Design

ngspice 45 with the kit's PSP cards stops with "Timestep too small" at CMOS
switching events. Wherever a sign-off bench still stops, the project runs the
same bench outside signoff on the stand-in cards, as the grosc architecture
lays down in section 3 (Simulation). The stand-in cards are a run-time copy of
the kit's ngspice model folder in which every `swigate = 1.0` of
sg13g2_moslv_parm.lib and sg13g2_moshv_parm.lib is set to 0.0, so that the
PSP cards carry no gate current. Nothing else in the cards changes.

The copy lies in the checkout's build folder, build/standin-cards, unless
STANDIN_CARDS names another folder, so two checkouts on one machine never
share it. git ignores build/, and a folder elsewhere in the repository is
refused, so the copy is never committed. It is rebuilt at the start of every
run, so two runs at once need two STANDIN_CARDS folders. A folder that exists
and holds no marker of an earlier copy is never replaced.

The copy's own relative `.include` lines are made absolute, 94 of them in the
present kit. ngspice searches sourcepath before the including file's folder,
so with the kit's model folder on sourcepath (as in the project's .spiceinit)
a relative include of the copy loads the kit's own parameter file without a
message. With absolute includes the copy holds under any .spiceinit, and the
run folders' own .spiceinit adds nothing to sourcepath either.

Figures from the stand-in cards are printed as `stand-in cards: BENCH.NAME =
VALUE` and are never fed to signoff. The gate current that the stand-in
leaves out is bounded in the tool notes, section 3, and in section 6 below.

## 2. Use

The make targets are listed below. Every one runs from the project root.

| Command | Action |
|---|---|
| `make standin BENCH=loop CORNER=tt` | runs a bench of the sign-off configuration on the stand-in cards |
| `make standin BENCH=trimmed CORNER=tt SAMPLE=2 AT=csens=6.5e-12` | the same with a mismatch sample and extra values |
| `make standin BENCH=NAME DECK=FILE POST="COMMAND"` | runs a deck that the configuration does not hold, POST optional |
| `make standin BENCH=NAME COMMAND="COMMAND" CELL=a,b` | runs a command bench that the configuration does not hold |
| `make standin-cards` | builds and checks the copy only |
| `make tool-stop` | runs the flip-flop cases of section 5 |

The options of `make standin` are listed below.

| Option | Default | Meaning |
|---|---|---|
| BENCH | none | bench name, from the [[bench]] entries of the sign-off configuration |
| CORNER | tt | corner name, from the [[corner]] entries of the limits |
| SAMPLE | none | mismatch sample, for which the header takes the kit's mismatch sections and seed = SAMPLE |
| AT | none | comma-separated name=number pairs, where vdd and temp replace the corner's own and other names become parameters |
| DECK, POST | none | a deck and its post script in place of a bench of the configuration |
| COMMAND, CELL | none | a command and its cells in place of a bench of the configuration |
| STANDIN_CARDS | build/standin-cards | folder of the copy, in build/ or outside the repository |
| PROGRESS | none | with a deck, the expected DCO period, for a progress line every 5 s |

A run prints every figure line that the bench printed, then one line that
names the card set, the bench, the corner and the run folder. It fails with
a non-zero exit on any ngspice line with "Timestep too small",
"simulation(s) aborted" or a leading "Error", on a non-zero exit of ngspice,
the post script or the command, on a garbled figure line, and when the bench
prints no figure at all. A line of one word and an equals sign followed by
anything but a number, or a number with the `key= number` pairs of a
measure, counts as a garbled figure line, so `span = nan` fails the run.

## 3. Run folder

Each run empties its folder build/standin/BENCH/CORNER_temp_T_vdd_V first,
with _NAME_VALUE for each AT parameter and _sample_N for a sample. The files
that the run writes are listed below.

| File | Content |
|---|---|
| .spiceinit | num_threads=1 and the kit's four OSDI files, nothing on sourcepath |
| gate_standin.log, gate_kit.log, sourcepath/ | the gate-current check of section 4 |
| header.spice | the corner's model sections of the copy, seed and [spice] options, temperature and parameters, in the form that signoff writes |
| cells.spice | the netlists of every [library] cell for a deck, or of the bench's cell list for a command |
| run.sp, run.log | the run deck of a deck bench and its ngspice log, named as the sign-off names them, since a post reads the deck's log |
| post.log, command.log | the output of the post script or of the command |

The run deck holds the deck's title, then includes of the header and the
cells, then the deck itself. The deck's `.lib` lines, its `.temp` line, its
`.param` lines for vdd, the corner's parameters and the AT names, and its
includes of library cells stay in the run deck as comments marked
`dropped`. ngspice takes the last of two `.param` or `.temp` lines, so a kept
line would override the corner. Every other include is made absolute from
the deck's folder. ngspice runs in the run folder. The post script and the
command run from the project root with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_SEED and SIGNOFF_NAME for each parameter set, and ROOT set to the
project root. A command bench must run its ngspice decks in SIGNOFF_DIR, as
the project's macro runner does. After the bench, every log in the run folder
is searched again for the error lines of section 2.

## 4. Check of the copy

Before each bench, an operating point of one sg13_lv_nmos and one
sg13_lv_pmos (W = L = 1 um, gate at 1.0 V, drain, source and bulk at 0, tt)
runs in the run folder, once on the copy and once on the kit's cards. A third
run takes the copy again under a .spiceinit with the kit's models on
sourcepath. The check reads the devices' own gate currents (igs + igd + igb).
The gate source's branch current is not used, because it carries the solver's
rounding (2.2e-16 A on the PMOS) even with the gate current off. The run
fails unless both devices give exactly 0 on the copy, in both runs, and a
non-zero current on the kit's cards. The figures of the check are listed
below.

| Cards | NMOS gate current | PMOS gate current |
|---|---|---|
| kit | 1.82639e-10 A | -1.18126e-12 A |
| stand-in | 0 A | 0 A |
| stand-in, kit's models on sourcepath | 0 A | 0 A |
| stand-in with relative includes, kit's models on sourcepath (hand run) | 1.82639e-10 A | -1.18126e-12 A |

The last row, from a hand run of a copy that still held its relative
includes, is the trap of section 1.

## 5. The stop on the kit's flip-flop

`make tool-stop` (benches/tool/dfrbp_stop.tcl) runs the kit's own
sg13g2_dfrbp_1 from the kit's standard-cell netlist, schematic, at tt, 27 C
and 1.2 V with gear and reltol 1e-4. The supply comes through 10 Ohm with
1 nF of decoupling. Reset, clock and D come through 10 kOhm from linear
ramps, and Q and Q_N each drive a sg13g2_inv_1. Each case is one ngspice run
(`tran 10n`) of two clock cycles. The reset releases at 100 ns. D rises
around the first rising clock edge and falls around the second, so the
flip-flop takes a 1 and then a 0 when D leads the clock enough, and a 0 and
then a 1 when it lags enough. Clock and D ramps share the case's edge
time, and D's mid-point sits at the case's offset from the clock's
mid-point. Edges of 10 ns, 100 ns, 1 us and 3 us and offsets of -100, -50,
-20, 0, +20, +50 and +100 ns make 28 cases. Each case runs once on the kit's
cards and once on the stand-in cards, two ngspice runs at a time.

The counts of `make tool-stop` are listed below. Three runs of the same
script gave the same counts and the same stopped cases.

| Cards | Stopped | Ran to the end |
|---|---|---|
| kit | 2 of 28 | 26 |
| stand-in | 0 of 28 | 28 |

The stopped cases on the kit's cards are listed below. ngspice names the
supply node in both. The first stop falls on D's 10 ns falling edge while the
clock is low, so even a 10 ns edge into an unstarved gate can stop a run. In
the second, clock and D both stand near mid-rail on their 1 us ramps.

| Edge | Offset | Stop | Element named |
|---|---|---|---|
| 10 ns | -50 ns | 2.27475 us | node "vdd" |
| 1 us | -100 ns | 0.79967 us | node "vdd" |

In the 26 cases that ran on both card sets, the captured Q agrees in 24. The
two others have D moving 20 ns from the clock's mid-point (10 ns edges at
+20 ns and 3 us edges at -20 ns), where the flip-flop's decision lies inside
its window. At the second clock edge the kit's cards take the old D and the
stand-in cards the new one, so a race inside the window can end differently
on the stand-in cards.

Which cases stop moves with small changes to the deck. Hand runs on the
kit's cards of an earlier version with one clock cycle per case stopped in 1
of 28 cases as above, in 1 of 28 with the signal resistors left out, in 1 of
28 with an ideal supply, in none with both, in none with a 1 ns step cap and
in 2 of 28 with trap integration, and the stopped cases differed from one
setting to the next. The tool notes, section 3, record 8 of 28 for ideal
sources. The grid of `make tool-stop` is the repeatable case: the same deck
stops at the same two points on every run.

The whole grid takes 19 to 26 s of wall time and 35 to 45 s of CPU on two
cores (three runs).

## 6. Runs made

The runs of the runner itself are listed below. Each names its deck and
corner. The loop, trim and trimmed benches were not run on the stand-in
cards, because their cells are being reworked.

| Run | Cards | Result |
|---|---|---|
| `make standin BENCH=tapbuf DECK=benches/cells/tapbuf_tb.sp CORNER=tt` | stand-in | 42 figure lines, tapbuf_pass = 1, 20 s CPU |
| the same run deck with the kit's cards in the header (hand run) | kit | tapbuf_pass = 1, 25 s CPU |
| tests/standin_check.sh: probe deck at ss with a post script | stand-in | supply 0.9 V, VDDL 1.08 V, 0 C, gate current 0, deck's own values dropped |
| tests/standin_check.sh: probe command at tt, sample 2, AT csens=6.5e-12,vdd=0.95 | stand-in | SIGNOFF values, mismatch sections and seed 2 in force |
| tests/standin_check.sh: a deck with an unknown cell, a deck with no figure | stand-in | both fail |

The two tapbuf runs share one deck and one netlist, the first-cut tap buffer
as netlisted at the time (the cell has since been reworked), and differ only
in the cards. They bound what the stand-in moves on that bench, as listed
below.

| Figure | Kit cards | Stand-in cards | Difference |
|---|---|---|---|
| idd_avg_na | 8.83339 | 8.82159 | -0.13 % |
| cin_ff | 9.4463 | 8.48329 | -10.2 % |
| out_rise_dly_ns | -236.16 | -236.16 | 0 |
| out_fall_dly_ns | 308.353 | 308.355 | +0.001 % |
| outb_rise_ns | 1.35839 | 1.35711 | -0.09 % |

cin_ff is the input charge over one 3.5 us ramp divided by the swing, and
the input gates' gate current is part of that charge, which the stand-in
leaves out. Delays and edges move by less than 0.1 %.
