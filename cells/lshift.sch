v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift.sch: cross-coupled level shifter, VDDA to VDDL} 0 -400 0 0 0.4 0.4 {}
T {weak, so MNA at a 0.9 V gate wins at 1.32 V down to VDDA 0.75 V (sf, 0 C). A longer device couples more of yb into yp} 400 -245 0 0 0.2 0.2 {}
T {minimum keeper, holds yb low while A falls. A wider one couples more} 400 -125 0 0 0.2 0.2 {}
T {against MPA, short because short NMOS leaks least} 400 -5 0 0 0.2 0.2 {}
T {as MPA} 400 115 0 0 0.2 0.2 {}
T {as MKA} 400 235 0 0 0.2 0.2 {}
T {as MNA} 400 355 0 0 0.2 0.2 {}
T {10 fF and a counter clock input, edges of a few ns} 400 475 0 0 0.2 0.2 {}
T {minimum} 400 595 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -240 0 1 {name=MPA w=0.15e-6 l=0.5e-6}
C {lab_pin.sym} 280 -270 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} 320 -240 0 1 {name=l2 lab=yp}
C {lab_pin.sym} 280 -210 0 0 {name=l3 lab=yb}
C {lab_pin.sym} 280 -240 0 0 {name=l4 lab=VDDL}
C {lv_nmos.sym} 300 -120 0 1 {name=MKA w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 -150 0 0 {name=l5 lab=yb}
C {lab_pin.sym} 320 -120 0 1 {name=l6 lab=yp}
C {lab_pin.sym} 280 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 -120 0 0 {name=l8 lab=VSS}
C {lv_nmos.sym} 300 0 0 1 {name=MNA w=0.4e-6 l=0.13e-6}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=yb}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {lv_pmos.sym} 300 120 0 1 {name=MPAN w=0.15e-6 l=0.5e-6}
C {lab_pin.sym} 280 90 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 320 120 0 1 {name=l14 lab=yb}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=yp}
C {lab_pin.sym} 280 120 0 0 {name=l16 lab=VDDL}
C {lv_nmos.sym} 300 240 0 1 {name=MKAN w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 210 0 0 {name=l17 lab=yp}
C {lab_pin.sym} 320 240 0 1 {name=l18 lab=yb}
C {lab_pin.sym} 280 270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 280 240 0 0 {name=l20 lab=VSS}
C {lv_nmos.sym} 300 360 0 1 {name=MNAN w=0.4e-6 l=0.13e-6}
C {lab_pin.sym} 280 330 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 320 360 0 1 {name=l22 lab=AN}
C {lab_pin.sym} 280 390 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l24 lab=VSS}
C {lv_pmos.sym} 300 480 0 1 {name=MPY w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 280 450 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} 320 480 0 1 {name=l26 lab=yb}
C {lab_pin.sym} 280 510 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 280 480 0 0 {name=l28 lab=VDDL}
C {lv_nmos.sym} 300 600 0 1 {name=MNY w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 280 570 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 320 600 0 1 {name=l30 lab=yb}
C {lab_pin.sym} 280 630 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l32 lab=VSS}
C {iopin.sym} 20 -340 0 0 {name=p1 lab=VDDL}
C {iopin.sym} 20 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -280 0 0 {name=p3 lab=A}
C {ipin.sym} 20 -250 0 0 {name=p4 lab=AN}
C {opin.sym} 20 -220 0 0 {name=p5 lab=Y}
