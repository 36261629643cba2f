v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff.sch: static C2MOS master-slave flip-flop, active-low reset} 0 -400 0 0 0.4 0.4 {}
T {clock pair, minimum, the only gates on CK} 400 -245 0 0 0.2 0.2 {}
T {minimum} 400 -125 0 0 0.2 0.2 {}
T {minimum} 400 -5 0 0 0.2 0.2 {}
T {minimum} 400 115 0 0 0.2 0.2 {}
T {master input, minimum, clocked devices next to ma} 400 235 0 0 0.2 0.2 {}
T {minimum} 400 355 0 0 0.2 0.2 {}
T {minimum} 400 475 0 0 0.2 0.2 {}
T {minimum} 400 595 0 0 0.2 0.2 {}
T {reset foot shared by both pull-downs of ma, so twice minimum} 1400 -245 0 0 0.2 0.2 {}
T {reset pull-up, minimum. With ma high the slave drives Q low while CK is high} 1400 -125 0 0 0.2 0.2 {}
T {master forward inverter, minimum} 1400 -5 0 0 0.2 0.2 {}
T {minimum} 1400 115 0 0 0.2 0.2 {}
T {master feedback, on while CK is high, minimum} 1400 235 0 0 0.2 0.2 {}
T {minimum} 1400 355 0 0 0.2 0.2 {}
T {minimum} 1400 475 0 0 0.2 0.2 {}
T {minimum} 1400 595 0 0 0.2 0.2 {}
T {slave input from ma itself. While both phases are low only pull-ups conduct, and a rising ma turns MPSA off} 2400 -245 0 0 0.2 0.2 {}
T {minimum} 2400 -125 0 0 0.2 0.2 {}
T {minimum} 2400 -5 0 0 0.2 0.2 {}
T {minimum} 2400 115 0 0 0.2 0.2 {}
T {slave NAND with RN, minimum, its output is QN} 2400 235 0 0 0.2 0.2 {}
T {minimum} 2400 355 0 0 0.2 0.2 {}
T {minimum} 2400 475 0 0 0.2 0.2 {}
T {minimum} 2400 595 0 0 0.2 0.2 {}
T {slave feedback, on while CK is low, minimum} 3400 -245 0 0 0.2 0.2 {}
T {minimum} 3400 -125 0 0 0.2 0.2 {}
T {minimum} 3400 -5 0 0 0.2 0.2 {}
T {minimum} 3400 115 0 0 0.2 0.2 {}
T {eight Cm gating inputs, wire and a level shifter, about 65 fF} 3400 235 0 0 0.2 0.2 {}
T {minimum} 3400 355 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -240 0 1 {name=MPC1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -270 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -240 0 1 {name=l2 lab=CK}
C {lab_pin.sym} 280 -210 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 280 -240 0 0 {name=l4 lab=VDD}
C {lv_nmos.sym} 300 -120 0 1 {name=MNC1 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -150 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 320 -120 0 1 {name=l6 lab=CK}
C {lab_pin.sym} 280 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 -120 0 0 {name=l8 lab=VSS}
C {lv_pmos.sym} 300 0 0 1 {name=MPC2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=ckn}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=ckp}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VDD}
C {lv_nmos.sym} 300 120 0 1 {name=MNC2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 90 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 320 120 0 1 {name=l14 lab=ckn}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l16 lab=VSS}
C {lv_pmos.sym} 300 240 0 1 {name=MPD w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 210 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 320 240 0 1 {name=l18 lab=D}
C {lab_pin.sym} 280 270 0 0 {name=l19 lab=pm1}
C {lab_pin.sym} 280 240 0 0 {name=l20 lab=VDD}
C {lv_pmos.sym} 300 360 0 1 {name=MPMI w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 330 0 0 {name=l21 lab=pm1}
C {lab_pin.sym} 320 360 0 1 {name=l22 lab=ckp}
C {lab_pin.sym} 280 390 0 0 {name=l23 lab=ma}
C {lab_pin.sym} 280 360 0 0 {name=l24 lab=VDD}
C {lv_nmos.sym} 300 480 0 1 {name=MNMI w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 450 0 0 {name=l25 lab=ma}
C {lab_pin.sym} 320 480 0 1 {name=l26 lab=ckn}
C {lab_pin.sym} 280 510 0 0 {name=l27 lab=nm1}
C {lab_pin.sym} 280 480 0 0 {name=l28 lab=VSS}
C {lv_nmos.sym} 300 600 0 1 {name=MND w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 570 0 0 {name=l29 lab=nm1}
C {lab_pin.sym} 320 600 0 1 {name=l30 lab=D}
C {lab_pin.sym} 280 630 0 0 {name=l31 lab=rf}
C {lab_pin.sym} 280 600 0 0 {name=l32 lab=VSS}
C {lv_nmos.sym} 1300 -240 0 1 {name=MNR w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -270 0 0 {name=l33 lab=rf}
C {lab_pin.sym} 1320 -240 0 1 {name=l34 lab=RN}
C {lab_pin.sym} 1280 -210 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 -240 0 0 {name=l36 lab=VSS}
C {lv_pmos.sym} 1300 -120 0 1 {name=MPR w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -150 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 -120 0 1 {name=l38 lab=RN}
C {lab_pin.sym} 1280 -90 0 0 {name=l39 lab=ma}
C {lab_pin.sym} 1280 -120 0 0 {name=l40 lab=VDD}
C {lv_pmos.sym} 1300 0 0 1 {name=MPMF w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l42 lab=ma}
C {lab_pin.sym} 1280 30 0 0 {name=l43 lab=mb}
C {lab_pin.sym} 1280 0 0 0 {name=l44 lab=VDD}
C {lv_nmos.sym} 1300 120 0 1 {name=MNMF w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 90 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1320 120 0 1 {name=l46 lab=ma}
C {lab_pin.sym} 1280 150 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 120 0 0 {name=l48 lab=VSS}
C {lv_pmos.sym} 1300 240 0 1 {name=MPMB w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 210 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1320 240 0 1 {name=l50 lab=mb}
C {lab_pin.sym} 1280 270 0 0 {name=l51 lab=pm2}
C {lab_pin.sym} 1280 240 0 0 {name=l52 lab=VDD}
C {lv_pmos.sym} 1300 360 0 1 {name=MPMK w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 330 0 0 {name=l53 lab=pm2}
C {lab_pin.sym} 1320 360 0 1 {name=l54 lab=ckn}
C {lab_pin.sym} 1280 390 0 0 {name=l55 lab=ma}
C {lab_pin.sym} 1280 360 0 0 {name=l56 lab=VDD}
C {lv_nmos.sym} 1300 480 0 1 {name=MNMK w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 450 0 0 {name=l57 lab=ma}
C {lab_pin.sym} 1320 480 0 1 {name=l58 lab=ckp}
C {lab_pin.sym} 1280 510 0 0 {name=l59 lab=nm2}
C {lab_pin.sym} 1280 480 0 0 {name=l60 lab=VSS}
C {lv_nmos.sym} 1300 600 0 1 {name=MNMB w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=nm2}
C {lab_pin.sym} 1320 600 0 1 {name=l62 lab=mb}
C {lab_pin.sym} 1280 630 0 0 {name=l63 lab=rf}
C {lab_pin.sym} 1280 600 0 0 {name=l64 lab=VSS}
C {lv_pmos.sym} 2300 -240 0 1 {name=MPSA w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -270 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2320 -240 0 1 {name=l66 lab=ma}
C {lab_pin.sym} 2280 -210 0 0 {name=l67 lab=ps1}
C {lab_pin.sym} 2280 -240 0 0 {name=l68 lab=VDD}
C {lv_pmos.sym} 2300 -120 0 1 {name=MPSI w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -150 0 0 {name=l69 lab=ps1}
C {lab_pin.sym} 2320 -120 0 1 {name=l70 lab=ckn}
C {lab_pin.sym} 2280 -90 0 0 {name=l71 lab=sa}
C {lab_pin.sym} 2280 -120 0 0 {name=l72 lab=VDD}
C {lv_nmos.sym} 2300 0 0 1 {name=MNSI w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 -30 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 2320 0 0 1 {name=l74 lab=ckp}
C {lab_pin.sym} 2280 30 0 0 {name=l75 lab=ns1}
C {lab_pin.sym} 2280 0 0 0 {name=l76 lab=VSS}
C {lv_nmos.sym} 2300 120 0 1 {name=MNSA w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 90 0 0 {name=l77 lab=ns1}
C {lab_pin.sym} 2320 120 0 1 {name=l78 lab=ma}
C {lab_pin.sym} 2280 150 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2280 120 0 0 {name=l80 lab=VSS}
C {lv_pmos.sym} 2300 240 0 1 {name=MPSF w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 210 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2320 240 0 1 {name=l82 lab=sa}
C {lab_pin.sym} 2280 270 0 0 {name=l83 lab=QN}
C {lab_pin.sym} 2280 240 0 0 {name=l84 lab=VDD}
C {lv_pmos.sym} 2300 360 0 1 {name=MPSR w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 330 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2320 360 0 1 {name=l86 lab=RN}
C {lab_pin.sym} 2280 390 0 0 {name=l87 lab=QN}
C {lab_pin.sym} 2280 360 0 0 {name=l88 lab=VDD}
C {lv_nmos.sym} 2300 480 0 1 {name=MNSF w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 450 0 0 {name=l89 lab=QN}
C {lab_pin.sym} 2320 480 0 1 {name=l90 lab=sa}
C {lab_pin.sym} 2280 510 0 0 {name=l91 lab=xs}
C {lab_pin.sym} 2280 480 0 0 {name=l92 lab=VSS}
C {lv_nmos.sym} 2300 600 0 1 {name=MNSR w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2280 570 0 0 {name=l93 lab=xs}
C {lab_pin.sym} 2320 600 0 1 {name=l94 lab=RN}
C {lab_pin.sym} 2280 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2280 600 0 0 {name=l96 lab=VSS}
C {lv_pmos.sym} 3300 -240 0 1 {name=MPSB w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 -270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 3320 -240 0 1 {name=l98 lab=QN}
C {lab_pin.sym} 3280 -210 0 0 {name=l99 lab=ps2}
C {lab_pin.sym} 3280 -240 0 0 {name=l100 lab=VDD}
C {lv_pmos.sym} 3300 -120 0 1 {name=MPSK w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 -150 0 0 {name=l101 lab=ps2}
C {lab_pin.sym} 3320 -120 0 1 {name=l102 lab=ckp}
C {lab_pin.sym} 3280 -90 0 0 {name=l103 lab=sa}
C {lab_pin.sym} 3280 -120 0 0 {name=l104 lab=VDD}
C {lv_nmos.sym} 3300 0 0 1 {name=MNSK w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 -30 0 0 {name=l105 lab=sa}
C {lab_pin.sym} 3320 0 0 1 {name=l106 lab=ckn}
C {lab_pin.sym} 3280 30 0 0 {name=l107 lab=ns2}
C {lab_pin.sym} 3280 0 0 0 {name=l108 lab=VSS}
C {lv_nmos.sym} 3300 120 0 1 {name=MNSB w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 90 0 0 {name=l109 lab=ns2}
C {lab_pin.sym} 3320 120 0 1 {name=l110 lab=QN}
C {lab_pin.sym} 3280 150 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3280 120 0 0 {name=l112 lab=VSS}
C {lv_pmos.sym} 3300 240 0 1 {name=MPQ w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 3280 210 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 3320 240 0 1 {name=l114 lab=QN}
C {lab_pin.sym} 3280 270 0 0 {name=l115 lab=Q}
C {lab_pin.sym} 3280 240 0 0 {name=l116 lab=VDD}
C {lv_nmos.sym} 3300 360 0 1 {name=MNQ w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3280 330 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 3320 360 0 1 {name=l118 lab=QN}
C {lab_pin.sym} 3280 390 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3280 360 0 0 {name=l120 lab=VSS}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=D}
C {ipin.sym} 20 -250 0 0 {name=p4 lab=CK}
C {ipin.sym} 20 -220 0 0 {name=p5 lab=RN}
C {opin.sym} 20 -190 0 0 {name=p6 lab=Q}
C {opin.sym} 20 -160 0 0 {name=p7 lab=QN}
