v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf.sch: squaring buffer for a slow ring node} 0 -400 0 0 0.4 0.4 {}
T {long: limits crowbar on the 3.5 us ramp, 0.45 um2 on the ring node} 400 -245 0 0 0.2 0.2 {}
T {as MP1} 400 -125 0 0 0.2 0.2 {}
T {short: its higher threshold cuts the crowbar, and the leakage of MN1 at ff, 70 C} 400 -5 0 0 0.2 0.2 {}
T {n1 edges take up to 200 ns, so the weak side stays long} 1400 -245 0 0 0.2 0.2 {}
T {minimum: least leakage, no more crowbar than a long device} 1400 -125 0 0 0.2 0.2 {}
T {a level-shifter input, the OUT inverter and wire} 2400 -245 0 0 0.2 0.2 {}
T {minimum} 2400 -125 0 0 0.2 0.2 {}
T {flip-flop clock, a level-shifter input and wire} 2400 -5 0 0 0.2 0.2 {}
T {minimum} 2400 115 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -240 0 1 {name=MP1 w=0.15e-6 l=3e-6}
C {lab_pin.sym} 280 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -240 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 280 -210 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 280 -240 0 0 {name=l4 lab=VDD}
C {lv_nmos.sym} 300 -120 0 1 {name=MN1 w=0.15e-6 l=3e-6}
C {lab_pin.sym} 280 -150 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 320 -120 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 280 -90 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 280 -120 0 0 {name=l8 lab=VSS}
C {lv_nmos.sym} 300 0 0 1 {name=MN1S w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=IN}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {lv_pmos.sym} 1300 -240 0 1 {name=MP2 w=0.15e-6 l=1e-6}
C {lab_pin.sym} 1280 -270 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1320 -240 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 1280 -210 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 1280 -240 0 0 {name=l16 lab=VDD}
C {lv_nmos.sym} 1300 -120 0 1 {name=MN2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -150 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1320 -120 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 1280 -90 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1280 -120 0 0 {name=l20 lab=VSS}
C {lv_pmos.sym} 2300 -240 0 1 {name=MP3 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2320 -240 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 2280 -210 0 0 {name=l23 lab=OUTB}
C {lab_pin.sym} 2280 -240 0 0 {name=l24 lab=VDD}
C {lv_nmos.sym} 2300 -120 0 1 {name=MN3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -150 0 0 {name=l25 lab=OUTB}
C {lab_pin.sym} 2320 -120 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 2280 -90 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2280 -120 0 0 {name=l28 lab=VSS}
C {lv_pmos.sym} 2300 0 0 1 {name=MP4 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2320 0 0 1 {name=l30 lab=OUTB}
C {lab_pin.sym} 2280 30 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 2280 0 0 0 {name=l32 lab=VDD}
C {lv_nmos.sym} 2300 120 0 1 {name=MN4 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 90 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 2320 120 0 1 {name=l34 lab=OUTB}
C {lab_pin.sym} 2280 150 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2280 120 0 0 {name=l36 lab=VSS}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=IN}
C {opin.sym} 20 -250 0 0 {name=p4 lab=OUT}
C {opin.sym} 20 -220 0 0 {name=p5 lab=OUTB}
