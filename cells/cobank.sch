v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cobank.sch: offset bank, fixed part and nine binary bits} 0 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C0 model=cap_cmim w=48.458e-6 l=48.458e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=VSS}
T {fixed 3.53 pF: with the bits, 3.53 to 5.57 pF drawn covers 4.09 (wcs) to 5.0 pF (bcs)} 30 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=1.581e-6 l=1.581e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 300 -70 0 0 {name=l4 lab=b0}
T {4 fF unit, square: 4 fF LSB holds the Co half LSB to 0.13 %FS} 330 -110 0 0 0.2 0.2 {}
T {bit k is 2^k units of bit 0, as drawn: LVS adds the units' areas and perimeters} 300 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 60 0 1 {name=MN1A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 340 60 0 1 {name=l6 lab=CO0}
C {lab_pin.sym} 300 90 0 0 {name=l7 lab=s0}
C {lab_pin.sym} 300 60 0 0 {name=l8 lab=VSS}
C {lv_nmos.sym} 320 180 0 1 {name=MN1B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 300 150 0 0 {name=l9 lab=s0}
C {lab_pin.sym} 340 180 0 1 {name=l10 lab=CO0}
C {lab_pin.sym} 300 210 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 300 180 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C2 model=cap_cmim w=1.581e-6 l=1.581e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 800 -70 0 0 {name=l14 lab=b1}
T {8 fF, 2 units} 830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 820 60 0 1 {name=MN2A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 840 60 0 1 {name=l16 lab=CO1}
C {lab_pin.sym} 800 90 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 800 60 0 0 {name=l18 lab=VSS}
C {lv_nmos.sym} 820 180 0 1 {name=MN2B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 800 150 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 840 180 0 1 {name=l20 lab=CO1}
C {lab_pin.sym} 800 210 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 800 180 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C3 model=cap_cmim w=1.581e-6 l=1.581e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l23 lab=TOP}
C {lab_pin.sym} 1300 -70 0 0 {name=l24 lab=b2}
T {16 fF, 4 units} 1330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1320 60 0 1 {name=MN3A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1300 30 0 0 {name=l25 lab=b2}
C {lab_pin.sym} 1340 60 0 1 {name=l26 lab=CO2}
C {lab_pin.sym} 1300 90 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 1300 60 0 0 {name=l28 lab=VSS}
C {lv_nmos.sym} 1320 180 0 1 {name=MN3B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1300 150 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 1340 180 0 1 {name=l30 lab=CO2}
C {lab_pin.sym} 1300 210 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1300 180 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C4 model=cap_cmim w=1.581e-6 l=1.581e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=l33 lab=TOP}
C {lab_pin.sym} 1800 -70 0 0 {name=l34 lab=b3}
T {32 fF, 8 units} 1830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 60 0 1 {name=MN4A w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1800 30 0 0 {name=l35 lab=b3}
C {lab_pin.sym} 1840 60 0 1 {name=l36 lab=CO3}
C {lab_pin.sym} 1800 90 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 1800 60 0 0 {name=l38 lab=VSS}
C {lv_nmos.sym} 1820 180 0 1 {name=MN4B w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1800 150 0 0 {name=l39 lab=s3}
C {lab_pin.sym} 1840 180 0 1 {name=l40 lab=CO3}
C {lab_pin.sym} 1800 210 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1800 180 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=C5 model=cap_cmim w=1.581e-6 l=1.581e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l43 lab=TOP}
C {lab_pin.sym} 2300 -70 0 0 {name=l44 lab=b4}
T {64 fF, 16 units} 2330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2320 60 0 1 {name=MN5 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2300 30 0 0 {name=l45 lab=b4}
C {lab_pin.sym} 2340 60 0 1 {name=l46 lab=CO4}
C {lab_pin.sym} 2300 90 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2300 60 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=C6 model=cap_cmim w=1.581e-6 l=1.581e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=l49 lab=TOP}
C {lab_pin.sym} 2800 -70 0 0 {name=l50 lab=b5}
T {128 fF, 32 units} 2830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2820 60 0 1 {name=MN6 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2800 30 0 0 {name=l51 lab=b5}
C {lab_pin.sym} 2840 60 0 1 {name=l52 lab=CO5}
C {lab_pin.sym} 2800 90 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2800 60 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 -100 0 0 {name=C7 model=cap_cmim w=1.581e-6 l=1.581e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=l55 lab=TOP}
C {lab_pin.sym} 3300 -70 0 0 {name=l56 lab=b6}
T {256 fF, 64 units} 3330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3320 60 0 1 {name=MN7 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3300 30 0 0 {name=l57 lab=b6}
C {lab_pin.sym} 3340 60 0 1 {name=l58 lab=CO6}
C {lab_pin.sym} 3300 90 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 3300 60 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3800 -100 0 0 {name=C8 model=cap_cmim w=1.581e-6 l=1.581e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 3800 -130 0 0 {name=l61 lab=TOP}
C {lab_pin.sym} 3800 -70 0 0 {name=l62 lab=b7}
T {512 fF, 128 units} 3830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3820 60 0 1 {name=MN8 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3800 30 0 0 {name=l63 lab=b7}
C {lab_pin.sym} 3840 60 0 1 {name=l64 lab=CO7}
C {lab_pin.sym} 3800 90 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3800 60 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4300 -100 0 0 {name=C9 model=cap_cmim w=1.581e-6 l=1.581e-6 m=256 spiceprefix=X}
C {lab_pin.sym} 4300 -130 0 0 {name=l67 lab=TOP}
C {lab_pin.sym} 4300 -70 0 0 {name=l68 lab=b8}
T {1024 fF, 256 units} 4330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 4320 60 0 1 {name=MN9 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 4300 30 0 0 {name=l69 lab=b8}
C {lab_pin.sym} 4340 60 0 1 {name=l70 lab=CO8}
C {lab_pin.sym} 4300 90 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 4300 60 0 0 {name=l72 lab=VSS}
T {minimum switches: the shortest NMOS leaks least here, 0.27 nA at ff, 70 C} 360 20 0 0 0.2 0.2 {}
T {a stack of two below 64 fF: a lone switch discharges the off plate} 360 40 0 0 0.2 0.2 {}
T {while node 1 rests high, and the plate then clamps at the end of the fall} 360 240 0 0 0.2 0.2 {}
T {3 to 4 kOhm on, 4 ns with the top bit} 2360 40 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=TOP}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=CO8}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=CO7}
C {ipin.sym} -200 -90 0 0 {name=p6 lab=CO6}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=CO5}
C {ipin.sym} -200 -30 0 0 {name=p8 lab=CO4}
C {ipin.sym} -200 0 0 0 {name=p9 lab=CO3}
C {ipin.sym} -200 30 0 0 {name=p10 lab=CO2}
C {ipin.sym} -200 60 0 0 {name=p11 lab=CO1}
C {ipin.sym} -200 90 0 0 {name=p12 lab=CO0}
