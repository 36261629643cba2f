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
C {lv_nmos.sym} 20 60 0 1 {name=MN0 w=4e-6 l=0.5e-6}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=bf}
C {lab_pin.sym} 40 60 0 1 {name=l4 lab=gnf}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 0 60 0 0 {name=l6 lab=VSS}
T {4 um: the fixed part carries most of the charge} 60 40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 20 180 0 1 {name=MP0 w=4e-6 l=0.5e-6}
C {lab_pin.sym} 0 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 40 180 0 1 {name=l8 lab=gpf}
C {lab_pin.sym} 0 210 0 0 {name=l9 lab=bf}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=VDD}
T {conducts only if the plate is kicked above |Vtp|} 60 160 0 0 0.2 0.2 {}
C {lv_pmos.sym} 20 300 0 1 {name=MP20 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l12 lab=BOUT}
C {lab_pin.sym} 0 330 0 0 {name=l13 lab=gpf}
C {lab_pin.sym} 0 300 0 0 {name=l14 lab=VDD}
T {b_out buffer} 60 280 0 0 0.2 0.2 {}
C {lv_nmos.sym} 20 420 0 1 {name=MN20 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 0 390 0 0 {name=l15 lab=gpf}
C {lab_pin.sym} 40 420 0 1 {name=l16 lab=BOUT}
C {lab_pin.sym} 0 450 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 0 420 0 0 {name=l18 lab=VSS}
C {lv_pmos.sym} 20 540 0 1 {name=MP21 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 0 510 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 40 540 0 1 {name=l20 lab=gpf}
C {lab_pin.sym} 0 570 0 0 {name=l21 lab=gnf}
C {lab_pin.sym} 0 540 0 0 {name=l22 lab=VDD}
C {lv_nmos.sym} 20 660 0 1 {name=MN21 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 0 630 0 0 {name=l23 lab=gnf}
C {lab_pin.sym} 40 660 0 1 {name=l24 lab=gpf}
C {lab_pin.sym} 0 690 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 0 660 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1 model=cap_cmim w=1.947e-6 l=1.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l27 lab=TOP}
C {lab_pin.sym} 500 -70 0 0 {name=l28 lab=b0}
T {6 fF, square: 6 fF LSB} 530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 520 60 0 1 {name=MN1 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 500 30 0 0 {name=l29 lab=b0}
C {lab_pin.sym} 540 60 0 1 {name=l30 lab=gn0}
C {lab_pin.sym} 500 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 500 60 0 0 {name=l32 lab=VSS}
T {as in cobank} 560 40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 520 180 0 1 {name=MP1 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 500 150 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 540 180 0 1 {name=l34 lab=gp0}
C {lab_pin.sym} 500 210 0 0 {name=l35 lab=b0}
C {lab_pin.sym} 500 180 0 0 {name=l36 lab=VDD}
C {lv_pmos.sym} 520 300 0 1 {name=MP31 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 500 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 540 300 0 1 {name=l38 lab=BOUT}
C {lab_pin.sym} 500 330 0 0 {name=l39 lab=gp0}
C {lab_pin.sym} 500 300 0 0 {name=l40 lab=VDD}
T {b_out AND CM bit} 560 280 0 0 0.2 0.2 {}
C {lv_pmos.sym} 720 300 0 1 {name=MP41 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 700 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 740 300 0 1 {name=l42 lab=CM0}
C {lab_pin.sym} 700 330 0 0 {name=l43 lab=gp0}
C {lab_pin.sym} 700 300 0 0 {name=l44 lab=VDD}
C {lv_nmos.sym} 520 420 0 1 {name=MN31 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 500 390 0 0 {name=l45 lab=gp0}
C {lab_pin.sym} 540 420 0 1 {name=l46 lab=BOUT}
C {lab_pin.sym} 500 450 0 0 {name=l47 lab=x0}
C {lab_pin.sym} 500 420 0 0 {name=l48 lab=VSS}
C {lv_nmos.sym} 520 540 0 1 {name=MN41 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 500 510 0 0 {name=l49 lab=x0}
C {lab_pin.sym} 540 540 0 1 {name=l50 lab=CM0}
C {lab_pin.sym} 500 570 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 500 540 0 0 {name=l52 lab=VSS}
C {lv_pmos.sym} 520 660 0 1 {name=MP51 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 500 630 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 540 660 0 1 {name=l54 lab=gp0}
C {lab_pin.sym} 500 690 0 0 {name=l55 lab=gn0}
C {lab_pin.sym} 500 660 0 0 {name=l56 lab=VDD}
C {lv_nmos.sym} 520 780 0 1 {name=MN51 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 500 750 0 0 {name=l57 lab=gn0}
C {lab_pin.sym} 540 780 0 1 {name=l58 lab=gp0}
C {lab_pin.sym} 500 810 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 500 780 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C2 model=cap_cmim w=2.776e-6 l=2.776e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l61 lab=TOP}
C {lab_pin.sym} 1000 -70 0 0 {name=l62 lab=b1}
T {12 fF, square} 1030 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1020 60 0 1 {name=MN2 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1000 30 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 1040 60 0 1 {name=l64 lab=gn1}
C {lab_pin.sym} 1000 90 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1000 60 0 0 {name=l66 lab=VSS}
C {lv_pmos.sym} 1020 180 0 1 {name=MP2 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1000 150 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1040 180 0 1 {name=l68 lab=gp1}
C {lab_pin.sym} 1000 210 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 1000 180 0 0 {name=l70 lab=VDD}
C {lv_pmos.sym} 1020 300 0 1 {name=MP32 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1000 270 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1040 300 0 1 {name=l72 lab=BOUT}
C {lab_pin.sym} 1000 330 0 0 {name=l73 lab=gp1}
C {lab_pin.sym} 1000 300 0 0 {name=l74 lab=VDD}
C {lv_pmos.sym} 1220 300 0 1 {name=MP42 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1200 270 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1240 300 0 1 {name=l76 lab=CM1}
C {lab_pin.sym} 1200 330 0 0 {name=l77 lab=gp1}
C {lab_pin.sym} 1200 300 0 0 {name=l78 lab=VDD}
C {lv_nmos.sym} 1020 420 0 1 {name=MN32 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1000 390 0 0 {name=l79 lab=gp1}
C {lab_pin.sym} 1040 420 0 1 {name=l80 lab=BOUT}
C {lab_pin.sym} 1000 450 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 1000 420 0 0 {name=l82 lab=VSS}
C {lv_nmos.sym} 1020 540 0 1 {name=MN42 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1000 510 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 1040 540 0 1 {name=l84 lab=CM1}
C {lab_pin.sym} 1000 570 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1000 540 0 0 {name=l86 lab=VSS}
C {lv_pmos.sym} 1020 660 0 1 {name=MP52 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1000 630 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1040 660 0 1 {name=l88 lab=gp1}
C {lab_pin.sym} 1000 690 0 0 {name=l89 lab=gn1}
C {lab_pin.sym} 1000 660 0 0 {name=l90 lab=VDD}
C {lv_nmos.sym} 1020 780 0 1 {name=MN52 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1000 750 0 0 {name=l91 lab=gn1}
C {lab_pin.sym} 1040 780 0 1 {name=l92 lab=gp1}
C {lab_pin.sym} 1000 810 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1000 780 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=C3 model=cap_cmim w=3.947e-6 l=3.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l95 lab=TOP}
C {lab_pin.sym} 1500 -70 0 0 {name=l96 lab=b2}
T {24 fF, square} 1530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1520 60 0 1 {name=MN3 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1500 30 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 1540 60 0 1 {name=l98 lab=gn2}
C {lab_pin.sym} 1500 90 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1500 60 0 0 {name=l100 lab=VSS}
C {lv_pmos.sym} 1520 180 0 1 {name=MP3 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 1500 150 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1540 180 0 1 {name=l102 lab=gp2}
C {lab_pin.sym} 1500 210 0 0 {name=l103 lab=b2}
C {lab_pin.sym} 1500 180 0 0 {name=l104 lab=VDD}
C {lv_pmos.sym} 1520 300 0 1 {name=MP33 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1500 270 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1540 300 0 1 {name=l106 lab=BOUT}
C {lab_pin.sym} 1500 330 0 0 {name=l107 lab=gp2}
C {lab_pin.sym} 1500 300 0 0 {name=l108 lab=VDD}
C {lv_pmos.sym} 1720 300 0 1 {name=MP43 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1700 270 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1740 300 0 1 {name=l110 lab=CM2}
C {lab_pin.sym} 1700 330 0 0 {name=l111 lab=gp2}
C {lab_pin.sym} 1700 300 0 0 {name=l112 lab=VDD}
C {lv_nmos.sym} 1520 420 0 1 {name=MN33 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1500 390 0 0 {name=l113 lab=gp2}
C {lab_pin.sym} 1540 420 0 1 {name=l114 lab=BOUT}
C {lab_pin.sym} 1500 450 0 0 {name=l115 lab=x2}
C {lab_pin.sym} 1500 420 0 0 {name=l116 lab=VSS}
C {lv_nmos.sym} 1520 540 0 1 {name=MN43 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1500 510 0 0 {name=l117 lab=x2}
C {lab_pin.sym} 1540 540 0 1 {name=l118 lab=CM2}
C {lab_pin.sym} 1500 570 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1500 540 0 0 {name=l120 lab=VSS}
C {lv_pmos.sym} 1520 660 0 1 {name=MP53 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1500 630 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1540 660 0 1 {name=l122 lab=gp2}
C {lab_pin.sym} 1500 690 0 0 {name=l123 lab=gn2}
C {lab_pin.sym} 1500 660 0 0 {name=l124 lab=VDD}
C {lv_nmos.sym} 1520 780 0 1 {name=MN53 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1500 750 0 0 {name=l125 lab=gn2}
C {lab_pin.sym} 1540 780 0 1 {name=l126 lab=gp2}
C {lab_pin.sym} 1500 810 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1500 780 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 -100 0 0 {name=C4 model=cap_cmim w=5.604e-6 l=5.604e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l129 lab=TOP}
C {lab_pin.sym} 2000 -70 0 0 {name=l130 lab=b3}
T {48 fF, square} 2030 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2020 60 0 1 {name=MN4 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2000 30 0 0 {name=l131 lab=b3}
C {lab_pin.sym} 2040 60 0 1 {name=l132 lab=gn3}
C {lab_pin.sym} 2000 90 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2000 60 0 0 {name=l134 lab=VSS}
C {lv_pmos.sym} 2020 180 0 1 {name=MP4 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2000 150 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2040 180 0 1 {name=l136 lab=gp3}
C {lab_pin.sym} 2000 210 0 0 {name=l137 lab=b3}
C {lab_pin.sym} 2000 180 0 0 {name=l138 lab=VDD}
C {lv_pmos.sym} 2020 300 0 1 {name=MP34 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2000 270 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2040 300 0 1 {name=l140 lab=BOUT}
C {lab_pin.sym} 2000 330 0 0 {name=l141 lab=gp3}
C {lab_pin.sym} 2000 300 0 0 {name=l142 lab=VDD}
C {lv_pmos.sym} 2220 300 0 1 {name=MP44 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2200 270 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 2240 300 0 1 {name=l144 lab=CM3}
C {lab_pin.sym} 2200 330 0 0 {name=l145 lab=gp3}
C {lab_pin.sym} 2200 300 0 0 {name=l146 lab=VDD}
C {lv_nmos.sym} 2020 420 0 1 {name=MN34 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2000 390 0 0 {name=l147 lab=gp3}
C {lab_pin.sym} 2040 420 0 1 {name=l148 lab=BOUT}
C {lab_pin.sym} 2000 450 0 0 {name=l149 lab=x3}
C {lab_pin.sym} 2000 420 0 0 {name=l150 lab=VSS}
C {lv_nmos.sym} 2020 540 0 1 {name=MN44 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2000 510 0 0 {name=l151 lab=x3}
C {lab_pin.sym} 2040 540 0 1 {name=l152 lab=CM3}
C {lab_pin.sym} 2000 570 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2000 540 0 0 {name=l154 lab=VSS}
C {lv_pmos.sym} 2020 660 0 1 {name=MP54 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2000 630 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2040 660 0 1 {name=l156 lab=gp3}
C {lab_pin.sym} 2000 690 0 0 {name=l157 lab=gn3}
C {lab_pin.sym} 2000 660 0 0 {name=l158 lab=VDD}
C {lv_nmos.sym} 2020 780 0 1 {name=MN54 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2000 750 0 0 {name=l159 lab=gn3}
C {lab_pin.sym} 2040 780 0 1 {name=l160 lab=gp3}
C {lab_pin.sym} 2000 810 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 2000 780 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 -100 0 0 {name=C5 model=cap_cmim w=7.947e-6 l=7.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l163 lab=TOP}
C {lab_pin.sym} 2500 -70 0 0 {name=l164 lab=b4}
T {96 fF, square} 2530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2520 60 0 1 {name=MN5 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2500 30 0 0 {name=l165 lab=b4}
C {lab_pin.sym} 2540 60 0 1 {name=l166 lab=gn4}
C {lab_pin.sym} 2500 90 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2500 60 0 0 {name=l168 lab=VSS}
C {lv_pmos.sym} 2520 180 0 1 {name=MP5 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2500 150 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 2540 180 0 1 {name=l170 lab=gp4}
C {lab_pin.sym} 2500 210 0 0 {name=l171 lab=b4}
C {lab_pin.sym} 2500 180 0 0 {name=l172 lab=VDD}
C {lv_pmos.sym} 2520 300 0 1 {name=MP35 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2500 270 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 2540 300 0 1 {name=l174 lab=BOUT}
C {lab_pin.sym} 2500 330 0 0 {name=l175 lab=gp4}
C {lab_pin.sym} 2500 300 0 0 {name=l176 lab=VDD}
C {lv_pmos.sym} 2720 300 0 1 {name=MP45 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2700 270 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 2740 300 0 1 {name=l178 lab=CM4}
C {lab_pin.sym} 2700 330 0 0 {name=l179 lab=gp4}
C {lab_pin.sym} 2700 300 0 0 {name=l180 lab=VDD}
C {lv_nmos.sym} 2520 420 0 1 {name=MN35 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2500 390 0 0 {name=l181 lab=gp4}
C {lab_pin.sym} 2540 420 0 1 {name=l182 lab=BOUT}
C {lab_pin.sym} 2500 450 0 0 {name=l183 lab=x4}
C {lab_pin.sym} 2500 420 0 0 {name=l184 lab=VSS}
C {lv_nmos.sym} 2520 540 0 1 {name=MN45 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2500 510 0 0 {name=l185 lab=x4}
C {lab_pin.sym} 2540 540 0 1 {name=l186 lab=CM4}
C {lab_pin.sym} 2500 570 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2500 540 0 0 {name=l188 lab=VSS}
C {lv_pmos.sym} 2520 660 0 1 {name=MP55 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2500 630 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2540 660 0 1 {name=l190 lab=gp4}
C {lab_pin.sym} 2500 690 0 0 {name=l191 lab=gn4}
C {lab_pin.sym} 2500 660 0 0 {name=l192 lab=VDD}
C {lv_nmos.sym} 2520 780 0 1 {name=MN55 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 2500 750 0 0 {name=l193 lab=gn4}
C {lab_pin.sym} 2540 780 0 1 {name=l194 lab=gp4}
C {lab_pin.sym} 2500 810 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2500 780 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=C6 model=cap_cmim w=11.261e-6 l=11.261e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l197 lab=TOP}
C {lab_pin.sym} 3000 -70 0 0 {name=l198 lab=b5}
T {192 fF, square} 3030 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3020 60 0 1 {name=MN6 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3000 30 0 0 {name=l199 lab=b5}
C {lab_pin.sym} 3040 60 0 1 {name=l200 lab=gn5}
C {lab_pin.sym} 3000 90 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 3000 60 0 0 {name=l202 lab=VSS}
C {lv_pmos.sym} 3020 180 0 1 {name=MP6 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3000 150 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 3040 180 0 1 {name=l204 lab=gp5}
C {lab_pin.sym} 3000 210 0 0 {name=l205 lab=b5}
C {lab_pin.sym} 3000 180 0 0 {name=l206 lab=VDD}
C {lv_pmos.sym} 3020 300 0 1 {name=MP36 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3000 270 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 3040 300 0 1 {name=l208 lab=BOUT}
C {lab_pin.sym} 3000 330 0 0 {name=l209 lab=gp5}
C {lab_pin.sym} 3000 300 0 0 {name=l210 lab=VDD}
C {lv_pmos.sym} 3220 300 0 1 {name=MP46 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3200 270 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 3240 300 0 1 {name=l212 lab=CM5}
C {lab_pin.sym} 3200 330 0 0 {name=l213 lab=gp5}
C {lab_pin.sym} 3200 300 0 0 {name=l214 lab=VDD}
C {lv_nmos.sym} 3020 420 0 1 {name=MN36 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3000 390 0 0 {name=l215 lab=gp5}
C {lab_pin.sym} 3040 420 0 1 {name=l216 lab=BOUT}
C {lab_pin.sym} 3000 450 0 0 {name=l217 lab=x5}
C {lab_pin.sym} 3000 420 0 0 {name=l218 lab=VSS}
C {lv_nmos.sym} 3020 540 0 1 {name=MN46 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3000 510 0 0 {name=l219 lab=x5}
C {lab_pin.sym} 3040 540 0 1 {name=l220 lab=CM5}
C {lab_pin.sym} 3000 570 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 3000 540 0 0 {name=l222 lab=VSS}
C {lv_pmos.sym} 3020 660 0 1 {name=MP56 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3000 630 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 3040 660 0 1 {name=l224 lab=gp5}
C {lab_pin.sym} 3000 690 0 0 {name=l225 lab=gn5}
C {lab_pin.sym} 3000 660 0 0 {name=l226 lab=VDD}
C {lv_nmos.sym} 3020 780 0 1 {name=MN56 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3000 750 0 0 {name=l227 lab=gn5}
C {lab_pin.sym} 3040 780 0 1 {name=l228 lab=gp5}
C {lab_pin.sym} 3000 810 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 3000 780 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=C7 model=cap_cmim w=15.947e-6 l=15.947e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 0 {name=l231 lab=TOP}
C {lab_pin.sym} 3500 -70 0 0 {name=l232 lab=b6}
T {384 fF, square} 3530 -110 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3520 60 0 1 {name=MN7 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3500 30 0 0 {name=l233 lab=b6}
C {lab_pin.sym} 3540 60 0 1 {name=l234 lab=gn6}
C {lab_pin.sym} 3500 90 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 3500 60 0 0 {name=l236 lab=VSS}
C {lv_pmos.sym} 3520 180 0 1 {name=MP7 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 3500 150 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 3540 180 0 1 {name=l238 lab=gp6}
C {lab_pin.sym} 3500 210 0 0 {name=l239 lab=b6}
C {lab_pin.sym} 3500 180 0 0 {name=l240 lab=VDD}
C {lv_pmos.sym} 3520 300 0 1 {name=MP37 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3500 270 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 3540 300 0 1 {name=l242 lab=BOUT}
C {lab_pin.sym} 3500 330 0 0 {name=l243 lab=gp6}
C {lab_pin.sym} 3500 300 0 0 {name=l244 lab=VDD}
C {lv_pmos.sym} 3720 300 0 1 {name=MP47 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3700 270 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 3740 300 0 1 {name=l246 lab=CM6}
C {lab_pin.sym} 3700 330 0 0 {name=l247 lab=gp6}
C {lab_pin.sym} 3700 300 0 0 {name=l248 lab=VDD}
C {lv_nmos.sym} 3520 420 0 1 {name=MN37 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3500 390 0 0 {name=l249 lab=gp6}
C {lab_pin.sym} 3540 420 0 1 {name=l250 lab=BOUT}
C {lab_pin.sym} 3500 450 0 0 {name=l251 lab=x6}
C {lab_pin.sym} 3500 420 0 0 {name=l252 lab=VSS}
C {lv_nmos.sym} 3520 540 0 1 {name=MN47 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3500 510 0 0 {name=l253 lab=x6}
C {lab_pin.sym} 3540 540 0 1 {name=l254 lab=CM6}
C {lab_pin.sym} 3500 570 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 3500 540 0 0 {name=l256 lab=VSS}
C {lv_pmos.sym} 3520 660 0 1 {name=MP57 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3500 630 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 3540 660 0 1 {name=l258 lab=gp6}
C {lab_pin.sym} 3500 690 0 0 {name=l259 lab=gn6}
C {lab_pin.sym} 3500 660 0 0 {name=l260 lab=VDD}
C {lv_nmos.sym} 3520 780 0 1 {name=MN57 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 3500 750 0 0 {name=l261 lab=gn6}
C {lab_pin.sym} 3540 780 0 1 {name=l262 lab=gp6}
C {lab_pin.sym} 3500 810 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3500 780 0 0 {name=l264 lab=VSS}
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
