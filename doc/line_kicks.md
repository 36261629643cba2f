# Bias line kicks and settling after RUN

## 1. Failure

The starvers are stacks of ten 10 um units, so each stage carries tens of picofarads of gate on its NB line. When a stage's switch opens, its stack's inner nodes collapse to the rail and the stack's channel charge moves onto the gate, and the reverse happens when the switch closes. A ring-only run of grosc_core (stand-in cards, tt, 1.0 V, 27 C, schematic, mid codes, b_out held low, 5.0 pF, run by hand for 0.8 ms) gave the line figures below, averaged and taken peak to peak over 100 us windows.

| Node | Before RUN | 0.33 to 0.40 ms | 0.70 to 0.80 ms |
|---|---|---|---|
| NBS average | 0.4037 V | 0.3877 V | 0.4027 V |
| NBS peak to peak | 0.4 mV | 46 mV | 40 mV |
| PBS peak to peak | 4 mV | 29 mV | 25 mV |
| IBIAS average | 0.4037 V | 0.3995 V | 0.4036 V |
| IBIAS peak to peak | 0.4 mV | 10 mV | 4.4 mV |
| PMOS diode peak to peak | 3.8 mV | 13 mV | 8.2 mV |

Each ring's own lines swing by 25 to 46 mV within a cycle, far above the 5 to 14 mV that the architecture assumed, and the shared diode nodes carry 4 to 13 mV of the two rings' kicks. When RUN releases the rings, each NB line drops by about 16 mV on average and recovers through its 2 MOhm resistor over about 0.4 ms. Both rings then speed up together by about 8 % (SCO period 20.4 us falling to 18.7 us at 5.0 pF), while their ratio holds within about 0.1 %.

## 2. Consequences

A measurement that compares periods taken at different times after RUN is wrong by the drift. The first ring-only characterisation took the DCO's b_out-low period before the b_out step and the b_out-high period after it, and gave a Cm step of 0.86 us where the settled runs show about 1.65 us. Because each line's average depends on the ring's activity and settles over several cycles, the DCO's period can also depend on the recent pattern of b_out, which a period model linear in the present load does not hold. The R3 benches measure the coupling that reaches the other ring.

## 3. Fix

The characterisation now takes each DCO period as a ratio to the SCO period of the same window, which cancels the common drift to first order. The drift itself, the pattern memory of the DCO's lines and the shared diode nodes' kicks are not fixed yet. The candidates are decoupling MIM on the two shared diode nodes within the 0.02 mm2 budget, a shorter line time constant, and a starver whose inner nodes stay biased while its switch is open.
