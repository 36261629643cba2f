# Digital leaf cells: tapbuf, dff and lshift

## 1. Scope

The three cells below carry the ring taps into the loop logic and lift b_out and the DCO clock to the VDDL rail. Each is an xschem schematic of sg13_lv devices, netlisted by the build to build/netlist/NAME.spice and simulated with the kit's PSP models and junction areas. Every figure in this note is a schematic figure from the cell's own deck in benches/cells/, run in ngspice as `ngspice -b benches/cells/NAME_tb.sp` from the project root. The deck's corner block holds the typical corner (mos_tt, cap_typ). The other corners were run from copies of the deck with the MOS library, supplies and temperature changed in that block and nothing else. No mismatch, layout or extracted run has been made for these cells.

The benches use Gear integration with reltol 1e-4. With the default trapezoidal rule, a 0.8 ns time step on a 2 ns clock edge put both flip-flop latches into the wrong state, and the run still finished without an error.

The corners used are listed in the table below.

| Name | MOS library | VDDA | VDDL | Temperature |
|---|---|---|---|---|
| tt | mos_tt | 1.0 V | 1.2 V | 27 C |
| ss | mos_ss | 0.9 V | 1.08 V | 0 C |
| ff | mos_ff | 1.1 V | 1.32 V | 70 C |
| ff low | mos_ff | 0.9 V | 1.32 V | 70 C |
| ss high | mos_ss | 1.1 V | 1.32 V | 0 C |
| ss wide | mos_ss | 0.9 V | 1.32 V | 0 C |
| sf wide | mos_sf | 0.9 V | 1.32 V | 0 C |
| fs narrow | mos_fs | 1.1 V | 1.08 V | 70 C |

## 2. tapbuf

tapbuf squares ring node 4, whose edges take about 3.5 us, into full-swing logic edges. It is a chain of four inverters. The first has 3 um channels and a minimum-length NMOS in series at its source. The long devices limit the crowbar current while the input ramps through the switching region. The short device has a higher threshold than a long one in this process. In a trial with 4 um devices it halved the first stage's current at tt, and it cuts the long NMOS's leakage at ff and 70 C. The second inverter keeps a 1 um PMOS because its input edge still takes up to about 200 ns. The last two are small inverters that drive OUTB and OUT.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | VDDA |
| VSS | supply | ground |
| IN | in | ring node 4 |
| OUT | out | follows IN, to the flip-flop and one level-shifter input |
| OUTB | out | complement of OUT, to the other level-shifter input |

The deck tapbuf_tb.sp drives IN from a 3.5 us ramp with an 18 us period through 10 kohm. OUT carries a real dff clock input and the A input of a real lshift, OUTB carries that lshift's AN input, and each output has 5 fF of cparasitic. The loads run from their own supplies, so the current below is the buffer's alone, averaged over four periods. The input capacitance is the charge drawn from the source over one full rising ramp divided by the supply. Delays run from the mid-rail crossing of IN to that of the output, and edges are 10 to 90 %. The pass line requires full-swing outputs of the right polarity in the middle of ten plateaus, every edge under 100 ns, and every measure taken. The results are listed below.

| Corner | Supply current | Input capacitance | OUT delay, rise / fall | OUTB delay, rise / fall | OUT edges, rise / fall | OUTB edges, rise / fall | Pass |
|---|---|---|---|---|---|---|---|
| tt | 8.8 nA | 9.4 fF | -236 / 308 ns | 308 / -237 ns | 0.44 / 0.38 ns | 1.36 / 1.29 ns | yes |
| ss | 1.1 nA | 7.2 fF | 51 / 180 ns | 179 / 50 ns | 0.89 / 0.62 ns | 2.58 / 3.29 ns | yes |
| ff | 47.4 nA | 17.1 fF | -464 / 509 ns | 508 / -464 ns | 0.35 / 0.33 ns | 1.21 / 1.24 ns | yes |
| ff low | 21.5 nA | 12.8 fF | -410 / 468 ns | 468 / -411 ns | 0.45 / 0.42 ns | 1.46 / 1.36 ns | yes |
| ss high | 4.3 nA | 8.1 fF | -95 / 185 ns | 185 / -96 ns | 0.45 / 0.36 ns | 1.30 / 1.44 ns | yes |

The budget of 30 nA for each buffer applies at tt and is met with 8.8 nA. At ff the crowbar current grows to 47 nA, which is above that figure. The switching threshold lies below mid-rail at every corner except ss, so OUT rises before IN reaches mid-rail and falls after it. Both rings carry the same buffer, so this offset is common to the SCO and DCO taps.

## 3. dff

dff is a static master-slave D flip-flop with transmission gates, triggered on the rising edge of CK, with an active-low asynchronous reset. A chain of four minimum inverters makes the clock phases c1 to c4. The slave's gates run on the early phases c1 and c2, and the master's on the late phases c3 and c4. On a falling clock edge the slave therefore closes before the master opens, so a D edge near that clock edge cannot reach Q. The master's forward gate is a NAND with RN that has twice the minimum width. The master's feedback inverter has a 0.5 um pull-up, and the slave's feedback NAND has 0.5 um devices on its sb input, so the forward path wins any overlap. RN low forces mb and sf high, which holds sa high and Q low whatever the clock does. Q is taken from sa and QN from sb, each through a minimum inverter. Apart from those weak devices every channel is 0.13 um long, because short NMOS devices leak least in this process.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | VDDA |
| VSS | supply | ground |
| D | in | SCO tap |
| CK | in | DCO tap, rising edge samples |
| RN | in | reset, active low, may come from the VDDL rail |
| Q | out | b_out, to the Cm gating and one level-shifter input |
| QN | out | complement, to the other level-shifter input |

The deck dff_tb.sp clocks the cell at 55 kHz through 10 kohm. Q carries 30 fF of cparasitic for the seven Cm gating inputs, the fixed-part driver and wire. Q and QN also drive a real lshift, and QN carries 5 fF of wire. RN is driven at the VDDL level. The deck runs twice. The first run uses 2 ns edges, as the tap buffers give, for clock to Q and supply current. The second uses 200 ns edges on CK, D and RN and checks function at 21 instants. It samples the value captured on 16 rising edges, with D set up 3 us ahead, and Q during a reset held across a rising edge with D high. It also samples Q after that reset is released while CK is high, inside a second reset asserted and released while CK is low, and after D moves just before a falling clock edge and with one. D also moves 100 ns after one rising edge, and the value captured there must be the old one. Clock to Q runs from the mid-rail crossing of the CK pin to that of Q, and the supply current is averaged over six clock periods with D toggling. The results are listed below.

| Corner | Clock to Q, rise / fall, 2 ns edges | Clock to Q, rise / fall, 200 ns edges | Supply current, 2 ns edges | Supply current, 200 ns edges | Misses of 21 | Pass |
|---|---|---|---|---|---|---|
| tt | 0.95 / 0.70 ns | -0.77 / -0.42 ns | 1.2 nA | 4.8 nA | 0 | yes |
| ss | 2.05 / 1.43 ns | 13.1 / 14.5 ns | 1.0 nA | 1.0 nA | 0 | yes |
| ff | 0.54 / 0.38 ns | -4.4 / -4.6 ns | 6.2 nA | 44.4 nA | 0 | yes |
| ff low | 0.81 / 0.59 ns | -1.5 / -1.3 ns | 5.3 nA | 17.8 nA | 0 | yes |
| ss high | 1.10 / 0.81 ns | 0.68 / 1.51 ns | 1.2 nA | 2.1 nA | 0 | yes |

Clock to Q is at most 15 ns at ss against the limit of well under 1 us. With 200 ns edges the clock inverter switches before CK reaches mid-rail, so the figure can be negative. The same slow edges cause the crowbar current that dominates the 200 ns column at ff. The tap buffers deliver edges of 0.3 to 3.3 ns, so the 2 ns column is the one that applies in the macro.

## 4. lshift

lshift lifts a VDDA-domain signal and its complement to the VDDL rail. It is a cross-coupled pair of long, weak PMOS devices (0.15 um by 1 um) over two NMOS pull-downs (0.3 um by 0.13 um) driven by A and AN, and an inverter on VDDL drives Y. Y follows A. Once the latch has flipped, only leakage flows.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDDL | supply | 1.2 V logic rail |
| VSS | supply | ground |
| A | in | VDDA-domain input |
| AN | in | complement of A |
| Y | out | A at VDDL levels |

The deck lshift_tb.sp makes A and AN with a pair of inverters on VDDA, sized as the tap buffer's output stage, from a 55 kHz square wave through 10 kohm. Each has 5 fF of wire, and Y carries 10 fF for a counter input, a pad driver and wire. Delays run from the mid-rail crossing of A to that of Y. The average VDDL current is taken over four periods and the static current over 4 us of a quiet stretch. The pass line requires Y at the right rail 3 us after each of 14 edges of A, and every measure taken. The results are listed below.

| Corner | Delay, rise / fall | VDDL current at 55 kHz | Static VDDL current | Misses of 14 | Pass |
|---|---|---|---|---|---|
| tt | 0.59 / 1.76 ns | 1.86 nA | 0.02 nA | 0 | yes |
| ss wide | 1.29 / 3.41 ns | 2.68 nA | 0.01 nA | 0 | yes |
| ss | 1.27 / 3.00 ns | 1.85 nA | below 0.01 nA | 0 | yes |
| ff | 0.29 / 0.72 ns | 3.47 nA | 0.68 nA | 0 | yes |
| ff low | 0.51 / 1.70 ns | 3.32 nA | 0.68 nA | 0 | yes |
| sf wide | 1.03 / 2.66 ns | 2.57 nA | 0.03 nA | 0 | yes |
| fs narrow | 0.37 / 0.95 ns | 1.57 nA | 0.20 nA | 0 | yes |

The worst case for the flip is slow NMOS against fast PMOS at 0 C, with VDDA at 0.9 V and VDDL at 1.32 V (sf wide). Two further runs at that corner with VDDA lowered found a delay of 3.6 / 6.2 ns at 0.7 V, and a flip that takes 1.7 us at 0.6 V.

## 5. Budget

At tt the flip-flop (4.8 nA with 200 ns edges, 1.2 nA with 2 ns edges) and two level shifters (1.9 nA each) draw at most 8.5 nA. That leaves at least 11.5 nA of the 20 nA budget for the Cm gating, which is not part of these cells and has not been simulated here.
