* ==========================================================================
* ring.spice: five-stage current-starved ring, used for SCO and DCO
* ==========================================================================

.subckt ring VDD VSS N1 TAP TAPB NB PB RUN RUNB

* ---------------------------------------------------------------------------
* Stages
* ---------------------------------------------------------------------------
* The loaded stage drives N1, where the sensor or the banks sit.
xload VDD VSS N5 N1 NB PB stage_load
x2    VDD VSS N1 N2 NB PB stage
x3    VDD VSS N2 N3 NB PB stage
x4    VDD VSS N3 N4 NB PB stage
x5    VDD VSS N4 N5 NB PB stage

* ---------------------------------------------------------------------------
* Dummy loads
* ---------------------------------------------------------------------------
xc2 N2 VSS cap_cmim w=25.767e-6 l=25.767e-6 m=1        $ 1 pF: 1.5 fF/um2 plus the edge term
xc3 N3 VSS cap_cmim w=25.767e-6 l=25.767e-6 m=1
xc4 N4 VSS cap_cmim w=25.767e-6 l=25.767e-6 m=1
xc5 N5 VSS cap_cmim w=25.767e-6 l=25.767e-6 m=1

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* Every node is held while RUN is low, so no stage floats while its starvers
* are off. Only node 1 disagrees with its driver, and the PMOS holds it.
xmr1 N1 RUN  VDD VDD sg13_lv_pmos w=0.5e-6  l=0.5e-6  ng=1 m=1
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6            $ outruns the 1.2 uA of stage_load
xmr2 N2 RUNB VSS VSS sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1
+ as=0.05e-12 ad=0.05e-12 ps=0.98e-6 pd=0.98e-6            $ minimum: 0.3 fF on the node
xmr3 N3 RUN  VDD VDD sg13_lv_pmos w=0.15e-6 l=0.13e-6 ng=1 m=1
+ as=0.05e-12 ad=0.05e-12 ps=0.98e-6 pd=0.98e-6
xmr4 N4 RUNB VSS VSS sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1
+ as=0.05e-12 ad=0.05e-12 ps=0.98e-6 pd=0.98e-6
xmr5 N5 RUN  VDD VDD sg13_lv_pmos w=0.15e-6 l=0.13e-6 ng=1 m=1
+ as=0.05e-12 ad=0.05e-12 ps=0.98e-6 pd=0.98e-6

* ---------------------------------------------------------------------------
* Tap
* ---------------------------------------------------------------------------
xtap VDD VSS N4 TAP TAPB NB PB RUN RUNB tapbuf

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
xw1 N1   VSS cparasitic C=20f                              $ loaded node, runs to the bank or the pad
xw2 N2   VSS cparasitic C=5f
xw3 N3   VSS cparasitic C=5f
xw4 N4   VSS cparasitic C=8f                               $ also reaches the tap buffer
xw5 N5   VSS cparasitic C=5f
xwt TAP  VSS cparasitic C=10f                              $ tap line to the flip-flop
xwb TAPB VSS cparasitic C=10f

.ends ring
