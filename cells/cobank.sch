v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cobank.sch: offset bank, fixed part and nine binary bits} 0 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C0 model=cap_cmim w=48.458e-6 l=48.458e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 530 0 0 {name=l2 lab=VSS}
T {fixed 3.53 pF: bottom of the range at the bcs corner} 30 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=1.581e-6 l=1.581e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 300 -70 0 0 {name=l4 lab=b0}
T {4 fF, square: 4 fF LSB holds the Co half LSB to 0.13 %FS} 330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 60 0 1 {name=MN1 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 340 60 0 1 {name=l6 lab=CO0}
C {lab_pin.sym} 300 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 300 60 0 0 {name=l8 lab=VSS}
T {20 kOhm, 20 ns with 1 pF; 0.5 um cuts off-leakage} 360 40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 320 180 0 1 {name=MP1 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 300 150 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 340 180 0 1 {name=l10 lab=cob0}
C {lab_pin.sym} 300 210 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 300 180 0 0 {name=l12 lab=VDD}
T {conducts only if the plate is kicked above |Vtp|} 360 160 0 0 0.2 0.2 {}
C {lv_pmos.sym} 320 300 0 1 {name=MP11 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 340 300 0 1 {name=l14 lab=CO0}
C {lab_pin.sym} 300 330 0 0 {name=l15 lab=cob0}
C {lab_pin.sym} 300 300 0 0 {name=l16 lab=VDD}
T {code inverter, static} 360 280 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 420 0 1 {name=MN11 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 300 390 0 0 {name=l17 lab=cob0}
C {lab_pin.sym} 340 420 0 1 {name=l18 lab=CO0}
C {lab_pin.sym} 300 450 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 300 420 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C2 model=cap_cmim w=2.257e-6 l=2.257e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l21 lab=TOP}
C {lab_pin.sym} 800 -70 0 0 {name=l22 lab=b1}
T {8 fF, square} 830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 820 60 0 1 {name=MN2 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 800 30 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 840 60 0 1 {name=l24 lab=CO1}
C {lab_pin.sym} 800 90 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 800 60 0 0 {name=l26 lab=VSS}
C {lv_pmos.sym} 820 180 0 1 {name=MP2 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 800 150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 840 180 0 1 {name=l28 lab=cob1}
C {lab_pin.sym} 800 210 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 800 180 0 0 {name=l30 lab=VDD}
C {lv_pmos.sym} 820 300 0 1 {name=MP12 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 800 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 840 300 0 1 {name=l32 lab=CO1}
C {lab_pin.sym} 800 330 0 0 {name=l33 lab=cob1}
C {lab_pin.sym} 800 300 0 0 {name=l34 lab=VDD}
C {lv_nmos.sym} 820 420 0 1 {name=MN12 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 800 390 0 0 {name=l35 lab=cob1}
C {lab_pin.sym} 840 420 0 1 {name=l36 lab=CO1}
C {lab_pin.sym} 800 450 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 800 420 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C3 model=cap_cmim w=3.213e-6 l=3.213e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l39 lab=TOP}
C {lab_pin.sym} 1300 -70 0 0 {name=l40 lab=b2}
T {16 fF, square} 1330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1320 60 0 1 {name=MN3 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1300 30 0 0 {name=l41 lab=b2}
C {lab_pin.sym} 1340 60 0 1 {name=l42 lab=CO2}
C {lab_pin.sym} 1300 90 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1300 60 0 0 {name=l44 lab=VSS}
C {lv_pmos.sym} 1320 180 0 1 {name=MP3 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1300 150 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1340 180 0 1 {name=l46 lab=cob2}
C {lab_pin.sym} 1300 210 0 0 {name=l47 lab=b2}
C {lab_pin.sym} 1300 180 0 0 {name=l48 lab=VDD}
C {lv_pmos.sym} 1320 300 0 1 {name=MP13 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1300 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1340 300 0 1 {name=l50 lab=CO2}
C {lab_pin.sym} 1300 330 0 0 {name=l51 lab=cob2}
C {lab_pin.sym} 1300 300 0 0 {name=l52 lab=VDD}
C {lv_nmos.sym} 1320 420 0 1 {name=MN13 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1300 390 0 0 {name=l53 lab=cob2}
C {lab_pin.sym} 1340 420 0 1 {name=l54 lab=CO2}
C {lab_pin.sym} 1300 450 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1300 420 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C4 model=cap_cmim w=4.566e-6 l=4.566e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=l57 lab=TOP}
C {lab_pin.sym} 1800 -70 0 0 {name=l58 lab=b3}
T {32 fF, square} 1830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 60 0 1 {name=MN4 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1800 30 0 0 {name=l59 lab=b3}
C {lab_pin.sym} 1840 60 0 1 {name=l60 lab=CO3}
C {lab_pin.sym} 1800 90 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1800 60 0 0 {name=l62 lab=VSS}
C {lv_pmos.sym} 1820 180 0 1 {name=MP4 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1800 150 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 180 0 1 {name=l64 lab=cob3}
C {lab_pin.sym} 1800 210 0 0 {name=l65 lab=b3}
C {lab_pin.sym} 1800 180 0 0 {name=l66 lab=VDD}
C {lv_pmos.sym} 1820 300 0 1 {name=MP14 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1800 270 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1840 300 0 1 {name=l68 lab=CO3}
C {lab_pin.sym} 1800 330 0 0 {name=l69 lab=cob3}
C {lab_pin.sym} 1800 300 0 0 {name=l70 lab=VDD}
C {lv_nmos.sym} 1820 420 0 1 {name=MN14 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1800 390 0 0 {name=l71 lab=cob3}
C {lab_pin.sym} 1840 420 0 1 {name=l72 lab=CO3}
C {lab_pin.sym} 1800 450 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1800 420 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=C5 model=cap_cmim w=6.479e-6 l=6.479e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l75 lab=TOP}
C {lab_pin.sym} 2300 -70 0 0 {name=l76 lab=b4}
T {64 fF, square} 2330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2320 60 0 1 {name=MN5 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2300 30 0 0 {name=l77 lab=b4}
C {lab_pin.sym} 2340 60 0 1 {name=l78 lab=CO4}
C {lab_pin.sym} 2300 90 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2300 60 0 0 {name=l80 lab=VSS}
C {lv_pmos.sym} 2320 180 0 1 {name=MP5 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2300 150 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2340 180 0 1 {name=l82 lab=cob4}
C {lab_pin.sym} 2300 210 0 0 {name=l83 lab=b4}
C {lab_pin.sym} 2300 180 0 0 {name=l84 lab=VDD}
C {lv_pmos.sym} 2320 300 0 1 {name=MP15 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2300 270 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2340 300 0 1 {name=l86 lab=CO4}
C {lab_pin.sym} 2300 330 0 0 {name=l87 lab=cob4}
C {lab_pin.sym} 2300 300 0 0 {name=l88 lab=VDD}
C {lv_nmos.sym} 2320 420 0 1 {name=MN15 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2300 390 0 0 {name=l89 lab=cob4}
C {lab_pin.sym} 2340 420 0 1 {name=l90 lab=CO4}
C {lab_pin.sym} 2300 450 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2300 420 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=C6 model=cap_cmim w=9.184e-6 l=9.184e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=l93 lab=TOP}
C {lab_pin.sym} 2800 -70 0 0 {name=l94 lab=b5}
T {128 fF, square} 2830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2820 60 0 1 {name=MN6 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2800 30 0 0 {name=l95 lab=b5}
C {lab_pin.sym} 2840 60 0 1 {name=l96 lab=CO5}
C {lab_pin.sym} 2800 90 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2800 60 0 0 {name=l98 lab=VSS}
C {lv_pmos.sym} 2820 180 0 1 {name=MP6 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2800 150 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2840 180 0 1 {name=l100 lab=cob5}
C {lab_pin.sym} 2800 210 0 0 {name=l101 lab=b5}
C {lab_pin.sym} 2800 180 0 0 {name=l102 lab=VDD}
C {lv_pmos.sym} 2820 300 0 1 {name=MP16 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2800 270 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2840 300 0 1 {name=l104 lab=CO5}
C {lab_pin.sym} 2800 330 0 0 {name=l105 lab=cob5}
C {lab_pin.sym} 2800 300 0 0 {name=l106 lab=VDD}
C {lv_nmos.sym} 2820 420 0 1 {name=MN16 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2800 390 0 0 {name=l107 lab=cob5}
C {lab_pin.sym} 2840 420 0 1 {name=l108 lab=CO5}
C {lab_pin.sym} 2800 450 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2800 420 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 -100 0 0 {name=C7 model=cap_cmim w=13.011e-6 l=13.011e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=l111 lab=TOP}
C {lab_pin.sym} 3300 -70 0 0 {name=l112 lab=b6}
T {256 fF, square} 3330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3320 60 0 1 {name=MN7 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3300 30 0 0 {name=l113 lab=b6}
C {lab_pin.sym} 3340 60 0 1 {name=l114 lab=CO6}
C {lab_pin.sym} 3300 90 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3300 60 0 0 {name=l116 lab=VSS}
C {lv_pmos.sym} 3320 180 0 1 {name=MP7 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3300 150 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 3340 180 0 1 {name=l118 lab=cob6}
C {lab_pin.sym} 3300 210 0 0 {name=l119 lab=b6}
C {lab_pin.sym} 3300 180 0 0 {name=l120 lab=VDD}
C {lv_pmos.sym} 3320 300 0 1 {name=MP17 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3300 270 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3340 300 0 1 {name=l122 lab=CO6}
C {lab_pin.sym} 3300 330 0 0 {name=l123 lab=cob6}
C {lab_pin.sym} 3300 300 0 0 {name=l124 lab=VDD}
C {lv_nmos.sym} 3320 420 0 1 {name=MN17 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3300 390 0 0 {name=l125 lab=cob6}
C {lab_pin.sym} 3340 420 0 1 {name=l126 lab=CO6}
C {lab_pin.sym} 3300 450 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3300 420 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3800 -100 0 0 {name=C8 model=cap_cmim w=18.422e-6 l=18.422e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -130 0 0 {name=l129 lab=TOP}
C {lab_pin.sym} 3800 -70 0 0 {name=l130 lab=b7}
T {512 fF, square} 3830 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3820 60 0 1 {name=MN8 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3800 30 0 0 {name=l131 lab=b7}
C {lab_pin.sym} 3840 60 0 1 {name=l132 lab=CO7}
C {lab_pin.sym} 3800 90 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 3800 60 0 0 {name=l134 lab=VSS}
C {lv_pmos.sym} 3820 180 0 1 {name=MP8 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3800 150 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3840 180 0 1 {name=l136 lab=cob7}
C {lab_pin.sym} 3800 210 0 0 {name=l137 lab=b7}
C {lab_pin.sym} 3800 180 0 0 {name=l138 lab=VDD}
C {lv_pmos.sym} 3820 300 0 1 {name=MP18 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3800 270 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 3840 300 0 1 {name=l140 lab=CO7}
C {lab_pin.sym} 3800 330 0 0 {name=l141 lab=cob7}
C {lab_pin.sym} 3800 300 0 0 {name=l142 lab=VDD}
C {lv_nmos.sym} 3820 420 0 1 {name=MN18 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3800 390 0 0 {name=l143 lab=cob7}
C {lab_pin.sym} 3840 420 0 1 {name=l144 lab=CO7}
C {lab_pin.sym} 3800 450 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 3800 420 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4300 -100 0 0 {name=C9 model=cap_cmim w=26.075e-6 l=26.075e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4300 -130 0 0 {name=l147 lab=TOP}
C {lab_pin.sym} 4300 -70 0 0 {name=l148 lab=b8}
T {1024 fF, square} 4330 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 4320 60 0 1 {name=MN9 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 4300 30 0 0 {name=l149 lab=b8}
C {lab_pin.sym} 4340 60 0 1 {name=l150 lab=CO8}
C {lab_pin.sym} 4300 90 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 4300 60 0 0 {name=l152 lab=VSS}
C {lv_pmos.sym} 4320 180 0 1 {name=MP9 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 4300 150 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 4340 180 0 1 {name=l154 lab=cob8}
C {lab_pin.sym} 4300 210 0 0 {name=l155 lab=b8}
C {lab_pin.sym} 4300 180 0 0 {name=l156 lab=VDD}
C {lv_pmos.sym} 4320 300 0 1 {name=MP19 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 4300 270 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 4340 300 0 1 {name=l158 lab=CO8}
C {lab_pin.sym} 4300 330 0 0 {name=l159 lab=cob8}
C {lab_pin.sym} 4300 300 0 0 {name=l160 lab=VDD}
C {lv_nmos.sym} 4320 420 0 1 {name=MN19 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 4300 390 0 0 {name=l161 lab=cob8}
C {lab_pin.sym} 4340 420 0 1 {name=l162 lab=CO8}
C {lab_pin.sym} 4300 450 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 4300 420 0 0 {name=l164 lab=VSS}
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
