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

tapbuf squares ring node 4, whose edges take about 3.5 us, into logic edges without letting any unstarved gate see the slow node. It is a chain of four current-starved inverters on the ring's own NB and PB lines, with the ring stage's topology. The first two stages have a 0.6 um by 10 um PMOS starver (about 60 nA) and a 0.38 um by 10 um NMOS starver (about 300 nA) around 1 um by 1 um switches, which bounds the crowbar current while node 4 ramps. The two output stages have 6 um by 10 um PMOS and 1.5 um by 10 um NMOS starvers (about 0.6 and 1.2 uA) around 0.5 um switches, for edges of tens of ns into the flip-flop and the level shifter. While RUN is low, four minimum switches hold mid1 and OUTB high and mid2 and OUT low, so that no stage floats while its starvers are off.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | VDDA |
| VSS | supply | ground |
| IN | in | ring node 4 |
| OUT | out | follows IN, to the flip-flop and one level-shifter input |
| OUTB | out | complement of OUT, to the other level-shifter input |
| NB | in | the ring's NMOS bias line |
| PB | in | the ring's PMOS bias line |
| RUN | in | high to run, low holds every stage |
| RUNB | in | complement of RUN |

The deck tapbuf_tb.sp feeds NB and PB as the bias cell does. A stack of ten 3.8 um by 10 um NMOS devices takes the tag's 300 nA as a diode, a stack of ten 1.27 um by 10 um devices mirrors 100 nA into a diode of two 2 um by 10 um PMOS devices, and each line reaches the buffer through a 2 MOhm rhigh resistor. The lines carry MIM capacitors of about 23 pF and 7.5 pF in place of one ring's starver gates. RUN and RUNB come from logic sources through 10 kohm at 100 us, after two time constants of the lines. IN is driven from a 3.5 us ramp with a 22 us period through 10 kohm from 150 us on. OUT drives the input devices of the present dff clock inverter and of one level-shifter pull-down, OUTB the other pull-down, and each output has 10 fF of cparasitic. The buffer, the bias and the loads run from separate sources, so the supply current is the buffer's alone, averaged over four periods. The input capacitance is the charge drawn from the source over one rising ramp divided by the supply, and it includes the gate current of the first stage. Delays run from the mid-rail crossing of IN to that of the output, and edges are 10 to 90 %. The pass line requires RUN high at the first input edge, full-swing outputs of the right polarity in the middle of ten plateaus, every edge between 0 and 100 ns, every delay between 0 and 1 us, a supply current below 30 nA, and every measure taken. A failed measure keeps its preset of 1 s and fails the line.

The results are listed below. They come from the schematic on the kit's cards, from the deck at tt and from copies of it with the corner block changed (ss with wcs resistors and capacitors, ff with bcs), run as `ngspice -b FILE` from the project root. Every run reached its end.

| Corner | Supply current | Input capacitance | OUT delay, rise / fall | OUTB delay, rise / fall | OUT edges, rise / fall | OUTB edges, rise / fall | Pass |
|---|---|---|---|---|---|---|---|
| tt, 1.0 V, 27 C | 16.2 nA | 19.7 fF | -649 / 1235 ns | 1234 / -654 ns | 5.4 / 10.5 ns | 21.0 / 31.2 ns | no (delays) |
| ss, 0.9 V, 0 C | 8.0 nA | 16.6 fF | -334 / 866 ns | 864 / -340 ns | 5.0 / 9.1 ns | 9.2 / 20.7 ns | no (delays) |
| ff, 1.1 V, 70 C | 41.3 nA | 26.8 fF | -927 / 1584 ns | 1577 / -932 ns | 24.5 / 21.2 ns | 57.7 / 52.6 ns | no (delays, current) |

The supply current meets the 30 nA budget at tt with 16.2 nA and exceeds it at ff, where it reaches 41.3 nA. Every edge is 58 ns or faster. The slowest are at ff and 70 C, where the starvers' gate current drops the lines across their 2 MOhm resistors and the output starvers carry less than at tt.

The delays fail the pass line at every corner. The first stage's NMOS starver carries about five times the current of its PMOS starver, so the stage switches when node 4 stands near 0.3 V at tt. OUT therefore rises 0.65 us before node 4 reaches mid-rail and falls 1.2 us after it, and the high phase of the tap is about 1.9 us longer than that of node 4. The rising edge of OUT clocks the flip-flop, so the clock comes earlier in node 1's low rest than the loop timing of the architecture assumes, by 0.3 to 0.9 us across the corners. Both rings carry the same buffer, so the offset is common to the SCO and DCO taps, but it shortens the time that node 1 has rested at its rail when Cm changes.

## 3. dff

dff is a static master-slave D flip-flop triggered on the rising edge of CK, with an asynchronous active-low reset. Both latches are clocked inverters (C2MOS) closed by clocked-inverter feedback, and both clock phases come from one local inverter pair, CK to ckn to ckp. On a rising edge ckn falls before ckp rises, so for a moment both phases are low and only the pull-up halves of the input stages conduct. On a falling edge both phases are high for a moment and only the pull-down halves conduct. The slave's clocked inverter takes the master's output node ma itself. A master that can only raise ma therefore turns off the slave's conducting pull-up, and one that can only lower ma turns off the slave's pull-down, so no D edge passes both latches while the phases overlap. Within the edge of a single phase the slave's feedback turns on as its input stage turns off. In each stack the clocked device sits next to the output node.

RN low pulls ma high through MPR and opens the foot MNR that both pull-downs of ma share, so the slave drives sa low whenever CK is high. The slave's forward gate is a NAND with RN, so QN is high and the slave's feedback holds sa low whenever CK is low. QN is that NAND's output, and Q is QN through an inverter with a 0.3 um pull-up for the Cm gating load. The cell has 30 devices, all 0.13 um long and of minimum width except MNR and MPQ.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | VDDA |
| VSS | supply | ground |
| D | in | SCO tap |
| CK | in | DCO tap, rising edge samples |
| RN | in | RUN, active-low reset, VDDA domain |
| Q | out | b_out, to the Cm gating and one level-shifter input |
| QN | out | complement, to the other level-shifter input |

The deck dff_tb.sp drives D, CK and RN from sources through 10 kohm, with 10 fF of wire on D and RN and 20 fF on CK for the wire and the CLK level shifter's input. RN swings to VDDA with 5 ns edges. Q carries 62 fF of cparasitic for eight Cm gating inputs of 0.5/0.5 um and 20 fF of wire. One such input, an inverter of two 0.5/0.5 um devices, draws 5.2 fF times the supply over a full swing at tt. Q and QN also drive a real lshift on its own VDDL supply, with 10 fF on its output. The clock runs at 55 kHz. The pattern runs once with 2 ns and once with 50 ns edges on both D and CK. In it D moves 3 us ahead of rising edges, tr/2 + 5 ns after and before the mid-rail crossing of a rising CK edge, on the mid-rail crossing of a falling edge, tr/2 + 5 ns around falling edges, and on two rising crossings whose outcome is not checked. The reset is asserted with CK low and released with CK high, and asserted with CK high and released with CK low, once across a rising edge with D high. Q and QN are checked at 39 instants in each run. Every mid-rail crossing of Q must fall between the start of a rising CK edge and tr + 100 ns after it, or within 200 ns after the reset is asserted. Clock to Q runs from the mid-rail crossing of CK at the pin to that of Q. The supply current is averaged over eight clock periods with D toggling on most edges and includes the charge of the Q load, but not the level shifter.

The hold columns give the D edge offset at which capture changes, from the CK to the D mid-rail crossing at the pins, found for each sense of D and each edge time by bisection in twelve short runs with the clock at 250 kHz. A negative hold means that the master has stopped accepting D before CK reaches mid-rail. The race margin is the time from that offset to Q leaving its rail by 10 % for an edge of the same sense captured well ahead, the worst of both senses and both edge times. It is positive when the master closes before the output starts to move. The pass line requires no miss, no Q change away from a rising edge, a positive race margin, clock to Q below 1 us, and every measure taken with every run reaching its stop time.

The deck runs Gear integration with reltol 1e-4, trtol 1 and chgtol 1e-18 and a 200 ns step cap. With the default trtol and chgtol the simulator accepted steps in which a holding latch jumped to its other state, as recorded in Flip-flop race and false latch flips in transients. Two faulted copies of the netlist check the deck at tt. With the slave's clock devices swapped, Q changed 12 times away from a rising edge and 8 checks missed. With the master clocked from a phase delayed by two more inverters with 20 fF loads, the race margin was -27.9 ns, the bisection bracket failed, Q changed 4 times away from a rising edge and 12 checks missed. Both printed dff_pass = 0.

The corners run are listed below. Each was run from a copy of the deck with only its corner block changed.

| Run | MOS library | Capacitor library | VDDA | VDDL | Temperature |
|---|---|---|---|---|---|
| tt | mos_tt | cap_typ | 1.0 V | 1.2 V | 27 C |
| ss | mos_ss | cap_wcs | 0.9 V | 1.08 V | 0 C |
| ff | mos_ff | cap_bcs | 1.1 V | 1.32 V | 70 C |
| ff low | mos_ff | cap_bcs | 0.9 V | 1.32 V | 70 C |
| ss high | mos_ss | cap_wcs | 1.1 V | 1.32 V | 0 C |

The schematic figures from dff_tb.sp on the kit's cards are listed below, rise / fall of Q for clock to Q and rising / falling D for hold. All 78 checks passed and no Q change fell away from a rising edge in any run, and no run stopped.

| Run | Clock to Q, 2 ns edges | Clock to Q, 50 ns edges | Hold, 2 ns edges | Hold, 50 ns edges | Race margin | Supply current, 2 ns / 50 ns edges | Pass |
|---|---|---|---|---|---|---|---|
| tt | 1.61 / 1.34 ns | 1.97 / 1.51 ns | -0.25 / -0.15 ns | -1.46 / -1.82 ns | 0.94 ns | 1.8 / 2.4 nA | yes |
| ss | 3.50 / 2.88 ns | 9.18 / 8.22 ns | -0.42 / -0.24 ns | -3.34 / -2.74 ns | 1.97 ns | 1.7 / 1.7 nA | yes |
| ff | 0.86 / 0.75 ns | 0.01 / -0.26 ns | -0.18 / -0.13 ns | -2.15 / -1.23 ns | 0.54 ns | 5.0 / 13.2 nA | yes |
| ff low | 1.32 / 1.10 ns | 1.30 / 0.89 ns | -0.22 / -0.11 ns | -1.91 / -0.87 ns | 0.75 ns | 4.1 / 6.8 nA | yes |
| ss high | 1.85 / 1.61 ns | 3.10 / 2.61 ns | -0.28 / -0.19 ns | -1.59 / -2.18 ns | 1.14 ns | 2.1 / 2.2 nA | yes |

Clock to Q is at most 9.2 ns, against the limit of well under 1 us. With 50 ns edges the clock inverter switches before CK reaches mid-rail at ff, so clock to Q can be negative there. The smallest race margin, 0.54 ns at ff, is about two inverter delays at that corner. The crowbar current of the slow edges raises the 50 ns column at ff.

## 4. lshift

lshift lifts a VDDA-domain signal and its complement to the VDDL rail. It is a ratioed latch of two inverters on VDDL, yb and yp, each with a weak 0.15/0.5 um PMOS and a minimum NMOS keeper, written by two 0.4/0.13 um NMOS pull-downs driven by A and AN. An inverter on VDDL drives Y from yb, so Y follows A. Once the latch has flipped only leakage flows.

In the first cut the latch had no keepers and 1 um PMOS devices. When AN fell before yb had fallen, yp floated at VSS, and the fall of yb coupled through the long PMOS whose gate is yp and pushed yp to -0.31 V at tt in the deck below. Each keeper now holds its node low until the other side has fallen below the NMOS threshold. The PMOS length trades flip margin against this coupling: with 1 um the excursion reached 0.11 V at ss, and with 0.5 um over 0.3 um NMOS the latch no longer flipped at VDDA 0.75 V. Wider keepers were tried and raised the excursion. A variant with series input PMOS devices left its inner node floating up to 0.16 V above VDDL.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDDL | supply | 1.2 V logic rail |
| VSS | supply | ground |
| A | in | VDDA-domain input |
| AN | in | complement of A |
| Y | out | A at VDDL levels |

The deck lshift_tb.sp drives A and AN from sources through 10 kohm, each with 5 fF of wire, at 55 kHz. It runs four cases: 2 ns edges with AN in step with A, 3 ns late and 3 ns early, and 50 ns edges in step. Y carries 10 fF of wire and a counter clock input sized as the kit's sg13g2_dfrbp_1 clock inverter, on its own supply. The lowest and highest voltage of Y, yb and yp are taken over all cases, and the excursion is the largest distance of any of them beyond VSS or VDDL. Delays run from the mid-rail crossing of A to that of Y, worst of the 2 ns cases and of the 50 ns case. The fall of Y waits for AN to rise, so the 2 ns fall delay is set by the case with AN 3 ns late. The VDDL current is averaged over two periods, worst of the cases, and the static current over 4 us of a quiet stretch. Flips = 1 requires Y at the right rail 3 us after each of six A edges in every case and every measure taken, and the pass line adds an excursion of at most 0.1 V. The deck runs Gear with reltol 1e-4, trtol 1 and chgtol 1e-18 and a 200 ns step cap. The first-cut lshift in this deck printed an excursion of 0.31 V at tt and lshift_pass = 0.

The corners run are listed below. Each was run from a copy of the deck with only its corner block changed.

| Run | MOS library | Capacitor library | VDDA | VDDL | Temperature |
|---|---|---|---|---|---|
| tt | mos_tt | cap_typ | 1.0 V | 1.2 V | 27 C |
| ss | mos_ss | cap_wcs | 0.9 V | 1.08 V | 0 C |
| ff | mos_ff | cap_bcs | 1.1 V | 1.32 V | 70 C |
| ff low | mos_ff | cap_bcs | 0.9 V | 1.32 V | 70 C |
| ss high | mos_ss | cap_wcs | 1.1 V | 1.32 V | 0 C |
| ss wide | mos_ss | cap_wcs | 0.9 V | 1.32 V | 0 C |
| ss wide hot | mos_ss | cap_wcs | 0.9 V | 1.32 V | 70 C |
| ff low cold | mos_ff | cap_bcs | 0.9 V | 1.32 V | 0 C |
| sf wide | mos_sf | cap_typ | 0.9 V | 1.32 V | 0 C |
| fs narrow | mos_fs | cap_typ | 1.1 V | 1.08 V | 70 C |

The schematic figures from lshift_tb.sp on the kit's cards are listed below, lowest / highest for each node and rise / fall of Y for each delay. Every run flipped on every edge, printed lshift_pass = 1 and ran to its stop time.

| Run | yb | yp | Excursion | Delay, 2 ns edges | Delay, 50 ns edges | VDDL current, 2 ns / 50 ns edges | Static VDDL current |
|---|---|---|---|---|---|---|---|
| tt | -0.015 / 1.204 V | -0.014 / 1.204 V | 0.015 V | 0.67 / 3.86 ns | 8.04 / 8.19 ns | 4.2 / 7.5 nA | 0.05 nA |
| ss | -0.054 / 1.084 V | -0.065 / 1.084 V | 0.065 V | 1.06 / 4.31 ns | 14.27 / 14.47 ns | 2.7 / 5.2 nA | below 0.01 nA |
| ff | -0.005 / 1.324 V | -0.005 / 1.324 V | 0.005 V | 0.35 / 3.53 ns | 2.23 / 2.88 ns | 7.5 / 16.0 nA | 1.29 nA |
| ff low | -0.004 / 1.323 V | -0.004 / 1.323 V | 0.004 V | 0.61 / 3.78 ns | 8.06 / 8.34 ns | 6.9 / 14.4 nA | 1.29 nA |
| ss high | -0.024 / 1.323 V | -0.023 / 1.323 V | 0.024 V | 0.72 / 3.90 ns | 9.36 / 9.50 ns | 4.8 / 8.2 nA | 0.01 nA |
| ss wide | -0.018 / 1.323 V | -0.017 / 1.323 V | 0.018 V | 1.05 / 4.21 ns | 16.84 / 16.97 ns | 4.0 / 9.6 nA | 0.01 nA |
| ss wide hot | -0.015 / 1.323 V | -0.013 / 1.323 V | 0.015 V | 0.96 / 4.17 ns | 14.06 / 14.23 ns | 3.9 / 8.5 nA | 0.03 nA |
| ff low cold | -0.004 / 1.323 V | -0.004 / 1.323 V | 0.005 V | 0.72 / 3.85 ns | 10.96 / 11.09 ns | 5.8 / 13.6 nA | 0.20 nA |
| sf wide | -0.007 / 1.323 V | -0.007 / 1.323 V | 0.007 V | 0.95 / 4.12 ns | 15.94 / 16.09 ns | 4.7 / 11.7 nA | 0.04 nA |
| fs narrow | -0.024 / 1.085 V | -0.023 / 1.085 V | 0.024 V | 0.45 / 3.68 ns | 1.16 / 2.23 ns | 3.6 / 7.8 nA | 0.35 nA |

The largest excursion is 0.065 V, on yp at ss with the lowest VDDL, and Y stays within 0.01 V of its rails. Two further runs at the sf wide corner with VDDA lowered flipped at 0.75 V (delay 1.59 / 4.59 ns) and did not flip at 0.7 V.

## 5. Budget

At tt the flip-flop draws 1.8 nA with 2 ns edges and 2.4 nA with 50 ns edges, including the charge of the Q load, and each level shifter draws 4.2 nA (7.5 nA with 50 ns edges), all at 55 kHz. With 2 ns edges the three cells draw 10.2 nA, which leaves 9.8 nA of the 20 nA budget for the Cm gating, which is not part of these cells and has not been simulated here. With 50 ns edges they draw 17.4 nA.
