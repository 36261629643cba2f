v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch: shared mirror, per-ring line filters and RUN} 0 -340 0 0 0.4 0.4 {}
C {iopin.sym} 20 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 20 -250 0 0 {name=p_vss lab=VSS}
C {ipin.sym} 20 -220 0 0 {name=p_ibias lab=IBIAS}
C {ipin.sym} 20 -190 0 0 {name=p_en lab=EN}
C {opin.sym} 20 -160 0 0 {name=p_nbs lab=NBS}
C {opin.sym} 20 -130 0 0 {name=p_pbs lab=PBS}
C {opin.sym} 20 -100 0 0 {name=p_nbd lab=NBD}
C {opin.sym} 20 -70 0 0 {name=p_pbd lab=PBD}
C {opin.sym} 20 -40 0 0 {name=p_run lab=RUN}
C {opin.sym} 20 -10 0 0 {name=p_runb lab=RUNB}
T {NMOS diode} 400 -300 0 0 0.2 0.2 {}
C {lv_nmos.sym} 420 -200 0 0 {name=MD1 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 -230 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 400 -200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 440 -170 0 1 {name=l3 lab=nd1}
C {lab_pin.sym} 440 -200 0 1 {name=l4 lab=VSS}
T {the starver stack as diode: 1:1 mirror at 300 nA} 480 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 420 -70 0 0 {name=MD2 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 -100 0 1 {name=l5 lab=nd1}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 440 -40 0 1 {name=l7 lab=nd2}
C {lab_pin.sym} 440 -70 0 1 {name=l8 lab=VSS}
C {lv_nmos.sym} 420 60 0 0 {name=MD3 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 30 0 1 {name=l9 lab=nd2}
C {lab_pin.sym} 400 60 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 440 90 0 1 {name=l11 lab=nd3}
C {lab_pin.sym} 440 60 0 1 {name=l12 lab=VSS}
C {lv_nmos.sym} 420 190 0 0 {name=MD4 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 160 0 1 {name=l13 lab=nd3}
C {lab_pin.sym} 400 190 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 440 220 0 1 {name=l15 lab=nd4}
C {lab_pin.sym} 440 190 0 1 {name=l16 lab=VSS}
C {lv_nmos.sym} 420 320 0 0 {name=MD5 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 290 0 1 {name=l17 lab=nd4}
C {lab_pin.sym} 400 320 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 440 350 0 1 {name=l19 lab=nd5}
C {lab_pin.sym} 440 320 0 1 {name=l20 lab=VSS}
C {lv_nmos.sym} 420 450 0 0 {name=MD6 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 420 0 1 {name=l21 lab=nd5}
C {lab_pin.sym} 400 450 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 440 480 0 1 {name=l23 lab=nd6}
C {lab_pin.sym} 440 450 0 1 {name=l24 lab=VSS}
C {lv_nmos.sym} 420 580 0 0 {name=MD7 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 550 0 1 {name=l25 lab=nd6}
C {lab_pin.sym} 400 580 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 440 610 0 1 {name=l27 lab=nd7}
C {lab_pin.sym} 440 580 0 1 {name=l28 lab=VSS}
C {lv_nmos.sym} 420 710 0 0 {name=MD8 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 680 0 1 {name=l29 lab=nd7}
C {lab_pin.sym} 400 710 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 440 740 0 1 {name=l31 lab=nd8}
C {lab_pin.sym} 440 710 0 1 {name=l32 lab=VSS}
C {lv_nmos.sym} 420 840 0 0 {name=MD9 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 810 0 1 {name=l33 lab=nd8}
C {lab_pin.sym} 400 840 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 440 870 0 1 {name=l35 lab=nd9}
C {lab_pin.sym} 440 840 0 1 {name=l36 lab=VSS}
C {lv_nmos.sym} 420 970 0 0 {name=MD10 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 440 940 0 1 {name=l37 lab=nd9}
C {lab_pin.sym} 400 970 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 440 1000 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 970 0 1 {name=l40 lab=VSS}
T {PMOS branch} 1100 -300 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1120 -200 0 0 {name=MM1 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 -230 0 1 {name=l41 lab=pdiode}
C {lab_pin.sym} 1100 -200 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 1140 -170 0 1 {name=l43 lab=nm1}
C {lab_pin.sym} 1140 -200 0 1 {name=l44 lab=VSS}
T {a third of the starver stack: 100 nA} 1180 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1120 -70 0 0 {name=MM2 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 -100 0 1 {name=l45 lab=nm1}
C {lab_pin.sym} 1100 -70 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 1140 -40 0 1 {name=l47 lab=nm2}
C {lab_pin.sym} 1140 -70 0 1 {name=l48 lab=VSS}
C {lv_nmos.sym} 1120 60 0 0 {name=MM3 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 30 0 1 {name=l49 lab=nm2}
C {lab_pin.sym} 1100 60 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1140 90 0 1 {name=l51 lab=nm3}
C {lab_pin.sym} 1140 60 0 1 {name=l52 lab=VSS}
C {lv_nmos.sym} 1120 190 0 0 {name=MM4 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 160 0 1 {name=l53 lab=nm3}
C {lab_pin.sym} 1100 190 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 1140 220 0 1 {name=l55 lab=nm4}
C {lab_pin.sym} 1140 190 0 1 {name=l56 lab=VSS}
C {lv_nmos.sym} 1120 320 0 0 {name=MM5 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 290 0 1 {name=l57 lab=nm4}
C {lab_pin.sym} 1100 320 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 1140 350 0 1 {name=l59 lab=nm5}
C {lab_pin.sym} 1140 320 0 1 {name=l60 lab=VSS}
C {lv_nmos.sym} 1120 450 0 0 {name=MM6 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 420 0 1 {name=l61 lab=nm5}
C {lab_pin.sym} 1100 450 0 0 {name=l62 lab=IBIAS}
C {lab_pin.sym} 1140 480 0 1 {name=l63 lab=nm6}
C {lab_pin.sym} 1140 450 0 1 {name=l64 lab=VSS}
C {lv_nmos.sym} 1120 580 0 0 {name=MM7 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 550 0 1 {name=l65 lab=nm6}
C {lab_pin.sym} 1100 580 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 1140 610 0 1 {name=l67 lab=nm7}
C {lab_pin.sym} 1140 580 0 1 {name=l68 lab=VSS}
C {lv_nmos.sym} 1120 710 0 0 {name=MM8 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 680 0 1 {name=l69 lab=nm7}
C {lab_pin.sym} 1100 710 0 0 {name=l70 lab=IBIAS}
C {lab_pin.sym} 1140 740 0 1 {name=l71 lab=nm8}
C {lab_pin.sym} 1140 710 0 1 {name=l72 lab=VSS}
C {lv_nmos.sym} 1120 840 0 0 {name=MM9 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 810 0 1 {name=l73 lab=nm8}
C {lab_pin.sym} 1100 840 0 0 {name=l74 lab=IBIAS}
C {lab_pin.sym} 1140 870 0 1 {name=l75 lab=nm9}
C {lab_pin.sym} 1140 840 0 1 {name=l76 lab=VSS}
C {lv_nmos.sym} 1120 970 0 0 {name=MM10 w=1.27e-6 l=10e-6}
C {lab_pin.sym} 1140 940 0 1 {name=l77 lab=nm9}
C {lab_pin.sym} 1100 970 0 0 {name=l78 lab=IBIAS}
C {lab_pin.sym} 1140 1000 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1140 970 0 1 {name=l80 lab=VSS}
C {lv_pmos.sym} 1120 1100 0 0 {name=MQ1 w=2e-6 l=10e-6}
C {lab_pin.sym} 1140 1070 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1100 1100 0 0 {name=l82 lab=pdiode}
C {lab_pin.sym} 1140 1130 0 1 {name=l83 lab=pq1}
C {lab_pin.sym} 1140 1100 0 1 {name=l84 lab=VDD}
T {a third of the PMOS starver: same density at 100 nA} 1180 1090 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1120 1230 0 0 {name=MQ2 w=2e-6 l=10e-6}
C {lab_pin.sym} 1140 1200 0 1 {name=l85 lab=pq1}
C {lab_pin.sym} 1100 1230 0 0 {name=l86 lab=pdiode}
C {lab_pin.sym} 1140 1260 0 1 {name=l87 lab=pdiode}
C {lab_pin.sym} 1140 1230 0 1 {name=l88 lab=VDD}
T {enable} 1800 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1820 -200 0 0 {name=ME1 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 1840 -230 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1800 -200 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1840 -170 0 1 {name=l91 lab=enb}
C {lab_pin.sym} 1840 -200 0 1 {name=l92 lab=VDD}
T {EN inverter, static after enable} 1880 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 -70 0 0 {name=ME2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 1840 -100 0 1 {name=l93 lab=enb}
C {lab_pin.sym} 1800 -70 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1840 -40 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1840 -70 0 1 {name=l96 lab=VSS}
C {lv_nmos.sym} 1820 60 0 0 {name=ME3 w=1e-6 l=1e-6}
C {lab_pin.sym} 1840 30 0 1 {name=l97 lab=IBIAS}
C {lab_pin.sym} 1800 60 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 1840 90 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1840 60 0 1 {name=l100 lab=VSS}
T {holds the NMOS lines at VSS while EN is low} 1880 50 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1820 190 0 0 {name=ME4 w=1e-6 l=1e-6}
C {lab_pin.sym} 1840 160 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1800 190 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 1840 220 0 1 {name=l103 lab=pdiode}
C {lab_pin.sym} 1840 190 0 1 {name=l104 lab=VDD}
T {holds the PMOS lines at VDD while EN is low} 1880 180 0 0 0.2 0.2 {}
T {timer} 2500 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2520 -200 0 0 {name=MT1 w=0.5e-6 l=1e-6}
C {lab_pin.sym} 2540 -230 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2500 -200 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 2540 -170 0 1 {name=l107 lab=ramp}
C {lab_pin.sym} 2540 -200 0 1 {name=l108 lab=VDD}
T {precharge while EN is low} 2580 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -70 0 0 {name=CT model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -100 0 0 {name=l109 lab=ramp}
C {lab_pin.sym} 2520 -40 0 0 {name=l110 lab=VSS}
T {5 pF MIM: RUN about 0.3 ms after EN at tt, once the diodes have settled; no gate leakage} 2560 -80 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2520 60 0 0 {name=MS1 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 30 0 1 {name=l111 lab=ramp}
C {lab_pin.sym} 2500 60 0 0 {name=l112 lab=IBIAS}
C {lab_pin.sym} 2540 90 0 1 {name=l113 lab=ns1}
C {lab_pin.sym} 2540 60 0 1 {name=l114 lab=VSS}
T {about 13 nA, a 25th of the diode, and only once the bias is up} 2580 50 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2520 190 0 0 {name=MS2 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 160 0 1 {name=l115 lab=ns1}
C {lab_pin.sym} 2500 190 0 0 {name=l116 lab=IBIAS}
C {lab_pin.sym} 2540 220 0 1 {name=l117 lab=ns2}
C {lab_pin.sym} 2540 190 0 1 {name=l118 lab=VSS}
C {lv_nmos.sym} 2520 320 0 0 {name=MS3 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 290 0 1 {name=l119 lab=ns2}
C {lab_pin.sym} 2500 320 0 0 {name=l120 lab=IBIAS}
C {lab_pin.sym} 2540 350 0 1 {name=l121 lab=ns3}
C {lab_pin.sym} 2540 320 0 1 {name=l122 lab=VSS}
C {lv_nmos.sym} 2520 450 0 0 {name=MS4 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 420 0 1 {name=l123 lab=ns3}
C {lab_pin.sym} 2500 450 0 0 {name=l124 lab=IBIAS}
C {lab_pin.sym} 2540 480 0 1 {name=l125 lab=ns4}
C {lab_pin.sym} 2540 450 0 1 {name=l126 lab=VSS}
C {lv_nmos.sym} 2520 580 0 0 {name=MS5 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 550 0 1 {name=l127 lab=ns4}
C {lab_pin.sym} 2500 580 0 0 {name=l128 lab=IBIAS}
C {lab_pin.sym} 2540 610 0 1 {name=l129 lab=ns5}
C {lab_pin.sym} 2540 580 0 1 {name=l130 lab=VSS}
C {lv_nmos.sym} 2520 710 0 0 {name=MS6 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 680 0 1 {name=l131 lab=ns5}
C {lab_pin.sym} 2500 710 0 0 {name=l132 lab=IBIAS}
C {lab_pin.sym} 2540 740 0 1 {name=l133 lab=ns6}
C {lab_pin.sym} 2540 710 0 1 {name=l134 lab=VSS}
C {lv_nmos.sym} 2520 840 0 0 {name=MS7 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 810 0 1 {name=l135 lab=ns6}
C {lab_pin.sym} 2500 840 0 0 {name=l136 lab=IBIAS}
C {lab_pin.sym} 2540 870 0 1 {name=l137 lab=ns7}
C {lab_pin.sym} 2540 840 0 1 {name=l138 lab=VSS}
C {lv_nmos.sym} 2520 970 0 0 {name=MS8 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 940 0 1 {name=l139 lab=ns7}
C {lab_pin.sym} 2500 970 0 0 {name=l140 lab=IBIAS}
C {lab_pin.sym} 2540 1000 0 1 {name=l141 lab=ns8}
C {lab_pin.sym} 2540 970 0 1 {name=l142 lab=VSS}
C {lv_nmos.sym} 2520 1100 0 0 {name=MS9 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 1070 0 1 {name=l143 lab=ns8}
C {lab_pin.sym} 2500 1100 0 0 {name=l144 lab=IBIAS}
C {lab_pin.sym} 2540 1130 0 1 {name=l145 lab=ns9}
C {lab_pin.sym} 2540 1100 0 1 {name=l146 lab=VSS}
C {lv_nmos.sym} 2520 1230 0 0 {name=MS10 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 2540 1200 0 1 {name=l147 lab=ns9}
C {lab_pin.sym} 2500 1230 0 0 {name=l148 lab=IBIAS}
C {lab_pin.sym} 2540 1260 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2540 1230 0 1 {name=l150 lab=VSS}
T {early starved Schmitt: RUN} 3200 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 3220 -200 0 0 {name=MJ1 w=6e-6 l=10e-6}
C {lab_pin.sym} 3240 -230 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 3200 -200 0 0 {name=l152 lab=pdiode}
C {lab_pin.sym} 3240 -170 0 1 {name=l153 lab=jp}
C {lab_pin.sym} 3240 -200 0 1 {name=l154 lab=VDD}
T {strong PMOS side: RUN rises with the ramp near 0.4 V} 3280 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 3220 -70 0 0 {name=MJ2 w=2e-6 l=1e-6}
C {lab_pin.sym} 3240 -100 0 1 {name=l155 lab=jp}
C {lab_pin.sym} 3200 -70 0 0 {name=l156 lab=ramp}
C {lab_pin.sym} 3240 -40 0 1 {name=l157 lab=jx}
C {lab_pin.sym} 3240 -70 0 1 {name=l158 lab=VDD}
C {lv_pmos.sym} 3220 60 0 0 {name=MJ3 w=2e-6 l=1e-6}
C {lab_pin.sym} 3240 30 0 1 {name=l159 lab=jx}
C {lab_pin.sym} 3200 60 0 0 {name=l160 lab=ramp}
C {lab_pin.sym} 3240 90 0 1 {name=l161 lab=early}
C {lab_pin.sym} 3240 60 0 1 {name=l162 lab=VDD}
C {lv_pmos.sym} 3220 190 0 0 {name=MJ4 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 3240 160 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3200 190 0 0 {name=l164 lab=early}
C {lab_pin.sym} 3240 220 0 1 {name=l165 lab=jx}
C {lab_pin.sym} 3240 190 0 1 {name=l166 lab=VDD}
T {weak feedback keeps the threshold high} 3280 180 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3220 320 0 0 {name=MJ5 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 3240 290 0 1 {name=l167 lab=early}
C {lab_pin.sym} 3200 320 0 0 {name=l168 lab=ramp}
C {lab_pin.sym} 3240 350 0 1 {name=l169 lab=jy}
C {lab_pin.sym} 3240 320 0 1 {name=l170 lab=VSS}
C {lv_nmos.sym} 3220 450 0 0 {name=MJ6 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 3240 420 0 1 {name=l171 lab=jy}
C {lab_pin.sym} 3200 450 0 0 {name=l172 lab=ramp}
C {lab_pin.sym} 3240 480 0 1 {name=l173 lab=jn}
C {lab_pin.sym} 3240 450 0 1 {name=l174 lab=VSS}
C {lv_nmos.sym} 3220 580 0 0 {name=MJ7 w=0.15e-6 l=1e-6}
C {lab_pin.sym} 3240 550 0 1 {name=l175 lab=jy}
C {lab_pin.sym} 3200 580 0 0 {name=l176 lab=early}
C {lab_pin.sym} 3240 610 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 3240 580 0 1 {name=l178 lab=VSS}
T {feedback} 3280 570 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3220 710 0 0 {name=MJ8 w=0.15e-6 l=10e-6}
C {lab_pin.sym} 3240 680 0 1 {name=l179 lab=jn}
C {lab_pin.sym} 3200 710 0 0 {name=l180 lab=IBIAS}
C {lab_pin.sym} 3240 740 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 3240 710 0 1 {name=l182 lab=VSS}
C {lv_nmos.sym} 3220 840 0 0 {name=MJ9 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 3240 810 0 1 {name=l183 lab=early}
C {lab_pin.sym} 3200 840 0 0 {name=l184 lab=enb}
C {lab_pin.sym} 3240 870 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 3240 840 0 1 {name=l186 lab=VSS}
T {defines the output while the bias is off} 3280 830 0 0 0.2 0.2 {}
T {RUN drivers} 3900 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 3920 -200 0 0 {name=MK1 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 3940 -230 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 3900 -200 0 0 {name=l188 lab=early}
C {lab_pin.sym} 3940 -170 0 1 {name=l189 lab=RUNB}
C {lab_pin.sym} 3940 -200 0 1 {name=l190 lab=VDD}
C {lv_nmos.sym} 3920 -70 0 0 {name=MK2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 3940 -100 0 1 {name=l191 lab=RUNB}
C {lab_pin.sym} 3900 -70 0 0 {name=l192 lab=early}
C {lab_pin.sym} 3940 -40 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 3940 -70 0 1 {name=l194 lab=VSS}
C {lv_pmos.sym} 3920 60 0 0 {name=MK3 w=0.6e-6 l=0.13e-6}
C {lab_pin.sym} 3940 30 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 3900 60 0 0 {name=l196 lab=RUNB}
C {lab_pin.sym} 3940 90 0 1 {name=l197 lab=RUN}
C {lab_pin.sym} 3940 60 0 1 {name=l198 lab=VDD}
T {drives 14 reset gates and the flip-flop reset} 3980 50 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3920 190 0 0 {name=MK4 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 3940 160 0 1 {name=l199 lab=RUN}
C {lab_pin.sym} 3900 190 0 0 {name=l200 lab=RUNB}
C {lab_pin.sym} 3940 220 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 3940 190 0 1 {name=l202 lab=VSS}
T {late starved Schmitt: bypass release} 4600 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 4620 -200 0 0 {name=MH1 w=0.6e-6 l=10e-6}
C {lab_pin.sym} 4640 -230 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 4600 -200 0 0 {name=l204 lab=pdiode}
C {lab_pin.sym} 4640 -170 0 1 {name=l205 lab=hp}
C {lab_pin.sym} 4640 -200 0 1 {name=l206 lab=VDD}
T {starvers: the slow ramp never sees an unstarved gate} 4680 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 4620 -70 0 0 {name=MH2 w=0.3e-6 l=1e-6}
C {lab_pin.sym} 4640 -100 0 1 {name=l207 lab=hp}
C {lab_pin.sym} 4600 -70 0 0 {name=l208 lab=ramp}
C {lab_pin.sym} 4640 -40 0 1 {name=l209 lab=hx}
C {lab_pin.sym} 4640 -70 0 1 {name=l210 lab=VDD}
C {lv_pmos.sym} 4620 60 0 0 {name=MH3 w=0.3e-6 l=1e-6}
C {lab_pin.sym} 4640 30 0 1 {name=l211 lab=hx}
C {lab_pin.sym} 4600 60 0 0 {name=l212 lab=ramp}
C {lab_pin.sym} 4640 90 0 1 {name=l213 lab=late}
C {lab_pin.sym} 4640 60 0 1 {name=l214 lab=VDD}
C {lv_pmos.sym} 4620 190 0 0 {name=MH4 w=0.15e-6 l=1e-6}
C {lab_pin.sym} 4640 160 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 4600 190 0 0 {name=l216 lab=late}
C {lab_pin.sym} 4640 220 0 1 {name=l217 lab=hx}
C {lab_pin.sym} 4640 190 0 1 {name=l218 lab=VDD}
T {feedback: a low threshold, about 80 us after RUN at tt} 4680 180 0 0 0.2 0.2 {}
C {lv_nmos.sym} 4620 320 0 0 {name=MH5 w=0.3e-6 l=1e-6}
C {lab_pin.sym} 4640 290 0 1 {name=l219 lab=late}
C {lab_pin.sym} 4600 320 0 0 {name=l220 lab=ramp}
C {lab_pin.sym} 4640 350 0 1 {name=l221 lab=hy}
C {lab_pin.sym} 4640 320 0 1 {name=l222 lab=VSS}
C {lv_nmos.sym} 4620 450 0 0 {name=MH6 w=0.3e-6 l=1e-6}
C {lab_pin.sym} 4640 420 0 1 {name=l223 lab=hy}
C {lab_pin.sym} 4600 450 0 0 {name=l224 lab=ramp}
C {lab_pin.sym} 4640 480 0 1 {name=l225 lab=hn}
C {lab_pin.sym} 4640 450 0 1 {name=l226 lab=VSS}
C {lv_nmos.sym} 4620 580 0 0 {name=MH7 w=0.15e-6 l=1e-6}
C {lab_pin.sym} 4640 550 0 1 {name=l227 lab=hy}
C {lab_pin.sym} 4600 580 0 0 {name=l228 lab=late}
C {lab_pin.sym} 4640 610 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 4640 580 0 1 {name=l230 lab=VSS}
T {feedback} 4680 570 0 0 0.2 0.2 {}
C {lv_nmos.sym} 4620 710 0 0 {name=MH8 w=0.3e-6 l=10e-6}
C {lab_pin.sym} 4640 680 0 1 {name=l231 lab=hn}
C {lab_pin.sym} 4600 710 0 0 {name=l232 lab=IBIAS}
C {lab_pin.sym} 4640 740 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 4640 710 0 1 {name=l234 lab=VSS}
C {lv_nmos.sym} 4620 840 0 0 {name=MH9 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 4640 810 0 1 {name=l235 lab=late}
C {lab_pin.sym} 4600 840 0 0 {name=l236 lab=enb}
C {lab_pin.sym} 4640 870 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 4640 840 0 1 {name=l238 lab=VSS}
T {defines the output while the bias is off} 4680 830 0 0 0.2 0.2 {}
T {bypass drivers} 5300 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 5320 -200 0 0 {name=MR1 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 5340 -230 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 5300 -200 0 0 {name=l240 lab=late}
C {lab_pin.sym} 5340 -170 0 1 {name=l241 lab=bypassb}
C {lab_pin.sym} 5340 -200 0 1 {name=l242 lab=VDD}
C {lv_nmos.sym} 5320 -70 0 0 {name=MR2 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 5340 -100 0 1 {name=l243 lab=bypassb}
C {lab_pin.sym} 5300 -70 0 0 {name=l244 lab=late}
C {lab_pin.sym} 5340 -40 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 5340 -70 0 1 {name=l246 lab=VSS}
C {lv_pmos.sym} 5320 60 0 0 {name=MR3 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 5340 30 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 5300 60 0 0 {name=l248 lab=bypassb}
C {lab_pin.sym} 5340 90 0 1 {name=l249 lab=bypass}
C {lab_pin.sym} 5340 60 0 1 {name=l250 lab=VDD}
C {lv_nmos.sym} 5320 190 0 0 {name=MR4 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 5340 160 0 1 {name=l251 lab=bypass}
C {lab_pin.sym} 5300 190 0 0 {name=l252 lab=bypassb}
C {lab_pin.sym} 5340 220 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 5340 190 0 1 {name=l254 lab=VSS}
T {SCO lines} 6000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6020 -200 0 0 {name=RNS w=0.5e-6 l=312e-6 model=rhigh body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 0 {name=l255 lab=IBIAS}
C {lab_pin.sym} 6020 -170 0 0 {name=l256 lab=NBS}
T {1 MOhm: with the starver gates the other ring's kick is attenuated about 25 times at 55 kHz, and the gate current drops half the 2 MOhm line's} 6060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6020 -70 0 0 {name=RPS w=0.5e-6 l=312e-6 model=rhigh body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 6020 -100 0 0 {name=l257 lab=pdiode}
C {lab_pin.sym} 6020 -40 0 0 {name=l258 lab=PBS}
T {1 MOhm, as the NMOS line} 6060 -80 0 0 0.2 0.2 {}
C {lv_nmos.sym} 6020 60 0 0 {name=MB1 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 6040 30 0 1 {name=l259 lab=IBIAS}
C {lab_pin.sym} 6000 60 0 0 {name=l260 lab=bypassb}
C {lab_pin.sym} 6040 90 0 1 {name=l261 lab=NBS}
C {lab_pin.sym} 6040 60 0 1 {name=l262 lab=VSS}
T {bypass until about 80 us after RUN: the lines settle at the running rings' average through the diodes} 6080 50 0 0 0.2 0.2 {}
C {lv_pmos.sym} 6020 190 0 0 {name=MB2 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 6040 160 0 1 {name=l263 lab=PBS}
C {lab_pin.sym} 6000 190 0 0 {name=l264 lab=bypass}
C {lab_pin.sym} 6040 220 0 1 {name=l265 lab=pdiode}
C {lab_pin.sym} 6040 190 0 1 {name=l266 lab=VDD}
T {DCO lines} 6700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6720 -200 0 0 {name=RND w=0.5e-6 l=312e-6 model=rhigh body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 6720 -230 0 0 {name=l267 lab=IBIAS}
C {lab_pin.sym} 6720 -170 0 0 {name=l268 lab=NBD}
T {matched to the SCO resistors and interleaved with them} 6760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6720 -70 0 0 {name=RPD w=0.5e-6 l=312e-6 model=rhigh body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 6720 -100 0 0 {name=l269 lab=pdiode}
C {lab_pin.sym} 6720 -40 0 0 {name=l270 lab=PBD}
C {lv_nmos.sym} 6720 60 0 0 {name=MB3 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 6740 30 0 1 {name=l271 lab=IBIAS}
C {lab_pin.sym} 6700 60 0 0 {name=l272 lab=bypassb}
C {lab_pin.sym} 6740 90 0 1 {name=l273 lab=NBD}
C {lab_pin.sym} 6740 60 0 1 {name=l274 lab=VSS}
C {lv_pmos.sym} 6720 190 0 0 {name=MB4 w=0.3e-6 l=0.13e-6}
C {lab_pin.sym} 6740 160 0 1 {name=l275 lab=PBD}
C {lab_pin.sym} 6700 190 0 0 {name=l276 lab=bypass}
C {lab_pin.sym} 6740 220 0 1 {name=l277 lab=pdiode}
C {lab_pin.sym} 6740 190 0 1 {name=l278 lab=VDD}
