v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmbank.sch: gain bank, gated by b_out} 0 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C0 model=cap_cmim w=37.718e-6 l=37.718e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=bf}
T {fixed 2.14 pF, switched by b_out alone} 30 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 20 60 0 1 {name=MN0 w=0.7e-6 l=0.13e-6}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=bf}
C {lab_pin.sym} 40 60 0 1 {name=l4 lab=BOUT}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 0 60 0 0 {name=l6 lab=VSS}
T {b_out switch for the whole bank: 2.2 kOhm at ss, 0 C, 0.9 V, so Cm lags node 1 by under 0.2 % on a ramp;} 60 40 0 0 0.2 0.2 {}
T {a wider switch leaks more than its 0.63 nA at ff, 70 C while b_out is low} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l7 lab=TOP}
C {lab_pin.sym} 500 -70 0 0 {name=l8 lab=b0}
T {6 fF unit, square: 6 fF LSB} 530 -110 0 0 0.2 0.2 {}
T {bit k is 2^k units of bit 0, as drawn: LVS adds the units' areas and perimeters} 500 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 520 60 0 1 {name=MN1A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=b0}
C {lab_pin.sym} 540 60 0 1 {name=l10 lab=CM0}
C {lab_pin.sym} 500 90 0 0 {name=l11 lab=s0}
C {lab_pin.sym} 500 60 0 0 {name=l12 lab=VSS}
C {lv_nmos.sym} 520 180 0 1 {name=MN1B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 500 150 0 0 {name=l13 lab=s0}
C {lab_pin.sym} 540 180 0 1 {name=l14 lab=CM0}
C {lab_pin.sym} 500 210 0 0 {name=l15 lab=bf}
C {lab_pin.sym} 500 180 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C2 model=cap_cmim w=1.947e-6 l=1.947e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 1000 -70 0 0 {name=l18 lab=b1}
T {12 fF, 2 units} 1030 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1020 60 0 1 {name=MN2A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1000 30 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 1040 60 0 1 {name=l20 lab=CM1}
C {lab_pin.sym} 1000 90 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 1000 60 0 0 {name=l22 lab=VSS}
C {lv_nmos.sym} 1020 180 0 1 {name=MN2B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1000 150 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 1040 180 0 1 {name=l24 lab=CM1}
C {lab_pin.sym} 1000 210 0 0 {name=l25 lab=bf}
C {lab_pin.sym} 1000 180 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=C3 model=cap_cmim w=1.947e-6 l=1.947e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l27 lab=TOP}
C {lab_pin.sym} 1500 -70 0 0 {name=l28 lab=b2}
T {24 fF, 4 units} 1530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1520 60 0 1 {name=MN3A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1500 30 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 1540 60 0 1 {name=l30 lab=CM2}
C {lab_pin.sym} 1500 90 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 1500 60 0 0 {name=l32 lab=VSS}
C {lv_nmos.sym} 1520 180 0 1 {name=MN3B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1500 150 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 1540 180 0 1 {name=l34 lab=CM2}
C {lab_pin.sym} 1500 210 0 0 {name=l35 lab=bf}
C {lab_pin.sym} 1500 180 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 -100 0 0 {name=C4 model=cap_cmim w=1.947e-6 l=1.947e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l37 lab=TOP}
C {lab_pin.sym} 2000 -70 0 0 {name=l38 lab=b3}
T {48 fF, 8 units} 2030 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2020 60 0 1 {name=MN4A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2000 30 0 0 {name=l39 lab=b3}
C {lab_pin.sym} 2040 60 0 1 {name=l40 lab=CM3}
C {lab_pin.sym} 2000 90 0 0 {name=l41 lab=s3}
C {lab_pin.sym} 2000 60 0 0 {name=l42 lab=VSS}
C {lv_nmos.sym} 2020 180 0 1 {name=MN4B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2000 150 0 0 {name=l43 lab=s3}
C {lab_pin.sym} 2040 180 0 1 {name=l44 lab=CM3}
C {lab_pin.sym} 2000 210 0 0 {name=l45 lab=bf}
C {lab_pin.sym} 2000 180 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 -100 0 0 {name=C5 model=cap_cmim w=1.947e-6 l=1.947e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l47 lab=TOP}
C {lab_pin.sym} 2500 -70 0 0 {name=l48 lab=b4}
T {96 fF, 16 units} 2530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2520 60 0 1 {name=MN5 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2500 30 0 0 {name=l49 lab=b4}
C {lab_pin.sym} 2540 60 0 1 {name=l50 lab=CM4}
C {lab_pin.sym} 2500 90 0 0 {name=l51 lab=bf}
C {lab_pin.sym} 2500 60 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=C6 model=cap_cmim w=1.947e-6 l=1.947e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l53 lab=TOP}
C {lab_pin.sym} 3000 -70 0 0 {name=l54 lab=b5}
T {192 fF, 32 units} 3030 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3020 60 0 1 {name=MN6 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3000 30 0 0 {name=l55 lab=b5}
C {lab_pin.sym} 3040 60 0 1 {name=l56 lab=CM5}
C {lab_pin.sym} 3000 90 0 0 {name=l57 lab=bf}
C {lab_pin.sym} 3000 60 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=C7 model=cap_cmim w=1.947e-6 l=1.947e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 0 {name=l59 lab=TOP}
C {lab_pin.sym} 3500 -70 0 0 {name=l60 lab=b6}
T {384 fF, 64 units} 3530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3520 60 0 1 {name=MN7 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3500 30 0 0 {name=l61 lab=b6}
C {lab_pin.sym} 3540 60 0 1 {name=l62 lab=CM6}
C {lab_pin.sym} 3500 90 0 0 {name=l63 lab=bf}
C {lab_pin.sym} 3500 60 0 0 {name=l64 lab=VSS}
T {code switches in series with the b_out switch: a bit is on for b_out AND CM} 560 20 0 0 0.2 0.2 {}
T {minimum, and a stack of two below 96 fF, as in cobank; the gates sit at VDDL} 560 40 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=TOP}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=BOUT}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=CM6}
C {ipin.sym} -200 -90 0 0 {name=p6 lab=CM5}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=CM4}
C {ipin.sym} -200 -30 0 0 {name=p8 lab=CM3}
C {ipin.sym} -200 0 0 0 {name=p9 lab=CM2}
C {ipin.sym} -200 30 0 0 {name=p10 lab=CM1}
C {ipin.sym} -200 60 0 0 {name=p11 lab=CM0}
