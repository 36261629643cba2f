# grosc

grosc is a capacitance-to-digital converter macro for passive UHF RFID humidity
tags on IHP SG13G2. It reads a 5.0 to 6.5 pF polyimide sensor through two
identical five-stage current-starved rings locked in a first-order bang-bang
PLL. The sensor loads the sensor-controlled oscillator (SCO). The digitally
controlled oscillator (DCO) carries a fixed Co bank and a Cm bank that b_out
switches every cycle, so the duty of b_out, counted over DCO cycles, settles at
D = (Cs - Co) / Cm. The analog core runs from 0.9 to 1.1 V on sg13_lv devices,
the level shifters and the counter from the tag's 1.2 V rail, and a 300 nA
bias comes from the tag's reference.

## 1. Block diagram

```
 IBIAS -> [bias: shared mirror, per-ring R and decoupling] -NBS,PBS,NBD,PBD-+
 EN ----> (bias enable, ring reset, flip-flop reset, bypass timer)          |
 SENSE -> [SCO ring, sensor on node 1] --tap--> D  [dff] --b_out--+--> [lshift] -> BOUT
 CO[8:0] -> [cobank] --+                          CK ^           |
 CM[6:0] -> [cmbank] --+-> [DCO ring, node 1] --tap--+-----------|--> [lshift] -> CLK
                 ^ b_out AND CM[i] ---------------------------------+
```

The leaf cells are xschem schematics in cells/, netlisted by the build. The
levels above them are SPICE in spice/: ring, grosc_core (both rings, both
banks, the bias) and grosc_analog (the core, the flip-flop and two level
shifters). The sensor is a bench model in spice/sensor.spice.

## 2. Results

The table lists every figure measured so far. None of the rows of the
specification is met yet, because the whole-macro transient stops at the
first tap edges (doc/whole_macro_timestep.md); every row stands on
signoff/pending with its reason.

| Figure | Value | Row | Source | Run |
|---|---|---|---|---|
| Sensor at 10 %RH | 5.000 pF | sensor scaling | bench model | tests/sensor_check.sh, tt, 1.0 V, 27 C |
| Sensor at 90 %RH | 6.500 pF | sensor scaling | bench model | tests/sensor_check.sh, tt, 1.0 V, 27 C |
| Ring period, 5.5 pF on node 1 | 19.23 us | none (block figure) | schematic | one ring with fixed bias, gear, reltol 1e-5, by hand |
| Tap buffer supply current | 8.8 nA | tapbuf budget 30 nA | schematic | benches/cells/tapbuf_tb.sp, tt |
| Flip-flop clock to Q, ss 0.9 V 0 C | 2.05 ns | dff budget 1 us | schematic | benches/cells/dff_tb.sp, ss |
| Level shifter flips at VDDA 0.9 V, VDDL 1.32 V | yes | lshift budget | schematic | benches/cells/lshift_tb.sp, ss |
| function_typical, power, trim and trimmed rows | not measured | all | schematic | signoff run, stops at the first tap edges (1.3 ms since the MIM timer) |

## 3. Use

Two commands serve day to day. The first runs the macro at the typical corner
at 50 %RH with mid codes and prints the duty and the reading; the second runs
the tests.

    make reading
    make test

The test command builds the netlists and runs `tclsh tests/run.tcl`, which
ends with a line `N passed, M failed`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, together with xschem, ngspice 45 and the IHP SG13G2 kit under
PDK_ROOT. `make signoff` runs `signoff run signoff/grosc.toml`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on signoff/pending.

CI (.ci/run) builds the netlists, runs the tests, runs the sign-off whole and
prints signoff/pending. Its wall time and the CPU of one loop, trim and
trimmed run are recorded below from the run that made them.

| Run | Figure | Machine |
|---|---|---|
| whole CI run, clean clone, every whole-macro run stopping at 2.0 ms | 265 s wall, SIGNOFF OPEN | 8 cores |
| one trim characterisation (stops at 2.0 ms) | 13.1 s CPU | 1 core |
| loop, trimmed | not measured (stops at the first tap edges) | 1 core |
