v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff.sch: static master-slave flip-flop, active-low reset} 0 -400 0 0 0.4 0.4 {}
T {clock chain c1 to c4, minimum, threshold near mid-rail} 400 -245 0 0 0.2 0.2 {}
T {minimum: the short NMOS leaks least} 400 -125 0 0 0.2 0.2 {}
T {minimum} 400 -5 0 0 0.2 0.2 {}
T {minimum} 400 115 0 0 0.2 0.2 {}
T {minimum} 400 235 0 0 0.2 0.2 {}
T {minimum} 400 355 0 0 0.2 0.2 {}
T {minimum} 400 475 0 0 0.2 0.2 {}
T {minimum} 400 595 0 0 0.2 0.2 {}
T {master gates run on the late phases c3 and c4, so the master opens only once the slave has closed} 1400 -245 0 0 0.2 0.2 {}
T {minimum} 1400 -125 0 0 0.2 0.2 {}
T {master feedback gate on the same late phases, taking over from MNT1 and MPT1} 1400 -5 0 0 0.2 0.2 {}
T {minimum} 1400 115 0 0 0.2 0.2 {}
T {master NAND, twice minimum so it overrides the slave feedback} 1400 235 0 0 0.2 0.2 {}
T {as MPM1} 1400 355 0 0 0.2 0.2 {}
T {as MPM1} 1400 475 0 0 0.2 0.2 {}
T {as MPM1} 1400 595 0 0 0.2 0.2 {}
T {master feedback inverter, weak pull-up} 2400 -245 0 0 0.2 0.2 {}
T {minimum} 2400 -125 0 0 0.2 0.2 {}
T {slave input gate on the early phases c1 and c2} 2400 -5 0 0 0.2 0.2 {}
T {minimum} 2400 115 0 0 0.2 0.2 {}
T {slave feedback gate, minimum} 2400 235 0 0 0.2 0.2 {}
T {minimum} 2400 355 0 0 0.2 0.2 {}
T {slave inverter, minimum} 2400 475 0 0 0.2 0.2 {}
T {minimum} 2400 595 0 0 0.2 0.2 {}
T {slave NAND, weak so the master wins any overlap} 3400 -245 0 0 0.2 0.2 {}
T {reset pull-up, minimum} 3400 -125 0 0 0.2 0.2 {}
T {weak, leakage held off by MNS3 below it} 3400 -5 0 0 0.2 0.2 {}
T {minimum} 3400 115 0 0 0.2 0.2 {}
T {minimum keeps sa light, and 30 fF still settles in 2 ns} 3400 235 0 0 0.2 0.2 {}
T {minimum} 3400 355 0 0 0.2 0.2 {}
T {a level-shifter input and wire} 3400 475 0 0 0.2 0.2 {}
T {minimum} 3400 595 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -240 0 1 {name=MPC1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -240 0 1 {name=l2 lab=CK}
C {lab_pin.sym} 280 -210 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 280 -240 0 0 {name=l4 lab=VDD}
C {lv_nmos.sym} 300 -120 0 1 {name=MNC1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -150 0 0 {name=l5 lab=c1}
C {lab_pin.sym} 320 -120 0 1 {name=l6 lab=CK}
C {lab_pin.sym} 280 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 -120 0 0 {name=l8 lab=VSS}
C {lv_pmos.sym} 300 0 0 1 {name=MPC2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=c1}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=c2}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VDD}
C {lv_nmos.sym} 300 120 0 1 {name=MNC2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 90 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 320 120 0 1 {name=l14 lab=c1}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l16 lab=VSS}
C {lv_pmos.sym} 300 240 0 1 {name=MPC3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 210 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 320 240 0 1 {name=l18 lab=c2}
C {lab_pin.sym} 280 270 0 0 {name=l19 lab=c3}
C {lab_pin.sym} 280 240 0 0 {name=l20 lab=VDD}
C {lv_nmos.sym} 300 360 0 1 {name=MNC3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 330 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 320 360 0 1 {name=l22 lab=c2}
C {lab_pin.sym} 280 390 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l24 lab=VSS}
C {lv_pmos.sym} 300 480 0 1 {name=MPC4 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 450 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 320 480 0 1 {name=l26 lab=c3}
C {lab_pin.sym} 280 510 0 0 {name=l27 lab=c4}
C {lab_pin.sym} 280 480 0 0 {name=l28 lab=VDD}
C {lv_nmos.sym} 300 600 0 1 {name=MNC4 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 570 0 0 {name=l29 lab=c4}
C {lab_pin.sym} 320 600 0 1 {name=l30 lab=c3}
C {lab_pin.sym} 280 630 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l32 lab=VSS}
C {lv_nmos.sym} 1300 -240 0 1 {name=MNT1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -270 0 0 {name=l33 lab=ma}
C {lab_pin.sym} 1320 -240 0 1 {name=l34 lab=c3}
C {lab_pin.sym} 1280 -210 0 0 {name=l35 lab=D}
C {lab_pin.sym} 1280 -240 0 0 {name=l36 lab=VSS}
C {lv_pmos.sym} 1300 -120 0 1 {name=MPT1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -150 0 0 {name=l37 lab=D}
C {lab_pin.sym} 1320 -120 0 1 {name=l38 lab=c4}
C {lab_pin.sym} 1280 -90 0 0 {name=l39 lab=ma}
C {lab_pin.sym} 1280 -120 0 0 {name=l40 lab=VDD}
C {lv_nmos.sym} 1300 0 0 1 {name=MNT2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -30 0 0 {name=l41 lab=ma}
C {lab_pin.sym} 1320 0 0 1 {name=l42 lab=c4}
C {lab_pin.sym} 1280 30 0 0 {name=l43 lab=mf}
C {lab_pin.sym} 1280 0 0 0 {name=l44 lab=VSS}
C {lv_pmos.sym} 1300 120 0 1 {name=MPT2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 90 0 0 {name=l45 lab=mf}
C {lab_pin.sym} 1320 120 0 1 {name=l46 lab=c3}
C {lab_pin.sym} 1280 150 0 0 {name=l47 lab=ma}
C {lab_pin.sym} 1280 120 0 0 {name=l48 lab=VDD}
C {lv_pmos.sym} 1300 240 0 1 {name=MPM1 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 1280 210 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1320 240 0 1 {name=l50 lab=ma}
C {lab_pin.sym} 1280 270 0 0 {name=l51 lab=mb}
C {lab_pin.sym} 1280 240 0 0 {name=l52 lab=VDD}
C {lv_pmos.sym} 1300 360 0 1 {name=MPM2 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 1280 330 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1320 360 0 1 {name=l54 lab=RN}
C {lab_pin.sym} 1280 390 0 0 {name=l55 lab=mb}
C {lab_pin.sym} 1280 360 0 0 {name=l56 lab=VDD}
C {lv_nmos.sym} 1300 480 0 1 {name=MNM1 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 1280 450 0 0 {name=l57 lab=mb}
C {lab_pin.sym} 1320 480 0 1 {name=l58 lab=ma}
C {lab_pin.sym} 1280 510 0 0 {name=l59 lab=xm}
C {lab_pin.sym} 1280 480 0 0 {name=l60 lab=VSS}
C {lv_nmos.sym} 1300 600 0 1 {name=MNM2 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=xm}
C {lab_pin.sym} 1320 600 0 1 {name=l62 lab=RN}
C {lab_pin.sym} 1280 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l64 lab=VSS}
C {lv_pmos.sym} 2300 -240 0 1 {name=MPM3 w=0.15e-6 l=0.5e-6}
C {lab_pin.sym} 2280 -270 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2320 -240 0 1 {name=l66 lab=mb}
C {lab_pin.sym} 2280 -210 0 0 {name=l67 lab=mf}
C {lab_pin.sym} 2280 -240 0 0 {name=l68 lab=VDD}
C {lv_nmos.sym} 2300 -120 0 1 {name=MNM3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -150 0 0 {name=l69 lab=mf}
C {lab_pin.sym} 2320 -120 0 1 {name=l70 lab=mb}
C {lab_pin.sym} 2280 -90 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2280 -120 0 0 {name=l72 lab=VSS}
C {lv_nmos.sym} 2300 0 0 1 {name=MNT3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -30 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 2320 0 0 1 {name=l74 lab=c2}
C {lab_pin.sym} 2280 30 0 0 {name=l75 lab=mb}
C {lab_pin.sym} 2280 0 0 0 {name=l76 lab=VSS}
C {lv_pmos.sym} 2300 120 0 1 {name=MPT3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 90 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 2320 120 0 1 {name=l78 lab=c1}
C {lab_pin.sym} 2280 150 0 0 {name=l79 lab=sa}
C {lab_pin.sym} 2280 120 0 0 {name=l80 lab=VDD}
C {lv_nmos.sym} 2300 240 0 1 {name=MNT4 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 210 0 0 {name=l81 lab=sa}
C {lab_pin.sym} 2320 240 0 1 {name=l82 lab=c1}
C {lab_pin.sym} 2280 270 0 0 {name=l83 lab=sf}
C {lab_pin.sym} 2280 240 0 0 {name=l84 lab=VSS}
C {lv_pmos.sym} 2300 360 0 1 {name=MPT4 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 330 0 0 {name=l85 lab=sf}
C {lab_pin.sym} 2320 360 0 1 {name=l86 lab=c2}
C {lab_pin.sym} 2280 390 0 0 {name=l87 lab=sa}
C {lab_pin.sym} 2280 360 0 0 {name=l88 lab=VDD}
C {lv_pmos.sym} 2300 480 0 1 {name=MPS1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 450 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2320 480 0 1 {name=l90 lab=sa}
C {lab_pin.sym} 2280 510 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 2280 480 0 0 {name=l92 lab=VDD}
C {lv_nmos.sym} 2300 600 0 1 {name=MNS1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 570 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 2320 600 0 1 {name=l94 lab=sa}
C {lab_pin.sym} 2280 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2280 600 0 0 {name=l96 lab=VSS}
C {lv_pmos.sym} 3300 -240 0 1 {name=MPS2 w=0.15e-6 l=0.5e-6}
C {lab_pin.sym} 3280 -270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 3320 -240 0 1 {name=l98 lab=sb}
C {lab_pin.sym} 3280 -210 0 0 {name=l99 lab=sf}
C {lab_pin.sym} 3280 -240 0 0 {name=l100 lab=VDD}
C {lv_pmos.sym} 3300 -120 0 1 {name=MPS3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 -150 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 3320 -120 0 1 {name=l102 lab=RN}
C {lab_pin.sym} 3280 -90 0 0 {name=l103 lab=sf}
C {lab_pin.sym} 3280 -120 0 0 {name=l104 lab=VDD}
C {lv_nmos.sym} 3300 0 0 1 {name=MNS2 w=0.15e-6 l=0.5e-6}
C {lab_pin.sym} 3280 -30 0 0 {name=l105 lab=sf}
C {lab_pin.sym} 3320 0 0 1 {name=l106 lab=sb}
C {lab_pin.sym} 3280 30 0 0 {name=l107 lab=xs}
C {lab_pin.sym} 3280 0 0 0 {name=l108 lab=VSS}
C {lv_nmos.sym} 3300 120 0 1 {name=MNS3 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 90 0 0 {name=l109 lab=xs}
C {lab_pin.sym} 3320 120 0 1 {name=l110 lab=RN}
C {lab_pin.sym} 3280 150 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3280 120 0 0 {name=l112 lab=VSS}
C {lv_pmos.sym} 3300 240 0 1 {name=MPQ w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 210 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 3320 240 0 1 {name=l114 lab=sa}
C {lab_pin.sym} 3280 270 0 0 {name=l115 lab=Q}
C {lab_pin.sym} 3280 240 0 0 {name=l116 lab=VDD}
C {lv_nmos.sym} 3300 360 0 1 {name=MNQ w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 330 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 3320 360 0 1 {name=l118 lab=sa}
C {lab_pin.sym} 3280 390 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3280 360 0 0 {name=l120 lab=VSS}
C {lv_pmos.sym} 3300 480 0 1 {name=MPQN w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 450 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3320 480 0 1 {name=l122 lab=sb}
C {lab_pin.sym} 3280 510 0 0 {name=l123 lab=QN}
C {lab_pin.sym} 3280 480 0 0 {name=l124 lab=VDD}
C {lv_nmos.sym} 3300 600 0 1 {name=MNQN w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 570 0 0 {name=l125 lab=QN}
C {lab_pin.sym} 3320 600 0 1 {name=l126 lab=sb}
C {lab_pin.sym} 3280 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3280 600 0 0 {name=l128 lab=VSS}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=D}
C {ipin.sym} 20 -250 0 0 {name=p4 lab=CK}
C {ipin.sym} 20 -220 0 0 {name=p5 lab=RN}
C {opin.sym} 20 -190 0 0 {name=p6 lab=Q}
C {opin.sym} 20 -160 0 0 {name=p7 lab=QN}
