# Devices outside the model's range

## 1. Failure

The kit's sg13_lv cards are fitted for L from 0.13 to 10 um and W from 0.15 to 10 um a finger. The first cut used longer starvers, mirror diodes and timer sink (NMOS 3.8/100 um, PMOS 6/20 um, timer sink 0.15/100 um). The cards evaluate them without a message, so their current, gm and mismatch were extrapolated. The first cut's 40 um MOS timer capacitor also leaked about 206 nA at 1 V.

## 2. Comparison with a stack of in-range units

benches/review/long_devices.sp biases each long device as a diode at 300 nA and drives a stack of in-range units (ten 3.8/10 um NMOS, two 6/10 um PMOS) from the same gate at the same drain voltage (0.5 V from the rail). It prints the ratio of the stack's current and gm to the long device's. The table below lists the schematic figures on the kit's cards, at tt (1.0 V, 27 C) from the deck as committed and at ss (0.9 V, 0 C) and ff (1.1 V, 70 C) from copies of it with only the corner block changed.

| Corner | NMOS current | NMOS gm | PMOS current | PMOS gm |
|---|---|---|---|---|
| tt | 0.714 | 0.832 | 1.012 | 1.016 |
| ss | 0.601 | 0.751 | 1.011 | 1.015 |
| ff | 0.818 | 0.901 | 1.013 | 1.016 |

Neither device agrees within the 1 % that a long device must meet to be kept, so both are simulated and drawn as stacks. The sigma(Vt) comparison was not simulated. The kit's mismatch cards give each unit Avt / sqrt(W L), so a stack of ten 38 um2 units has 0.63 mV a unit and about 0.2 mV for the stack, the same as the single 380 um2 device, if the units weigh alike.

## 3. Fix

Every starver, mirror diode and the timer sink is now a series stack of units at L = 10 um. The four starvers of stage_load are one stack of four-finger devices whose fingers share each stack node. The timer capacitor is a 4 pF cap_cmim. The stacks make the whole core about 2.5 times as many devices, which raises the CPU of every whole-macro run (see the loop bench's cpu_cycle figure).
