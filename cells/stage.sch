v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage.sch: current-starved inverter, one unit starver a side} 0 -340 0 0 0.4 0.4 {}
C {iopin.sym} 20 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 20 -250 0 0 {name=p_vss lab=VSS}
C {ipin.sym} 20 -220 0 0 {name=p_in lab=IN}
C {opin.sym} 20 -190 0 0 {name=p_out lab=OUT}
C {ipin.sym} 20 -160 0 0 {name=p_nb lab=NB}
C {ipin.sym} 20 -130 0 0 {name=p_pb lab=PB}
T {PMOS starver} 400 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 420 -200 0 0 {name=MP1 w=6e-6 l=10e-6}
C {lab_pin.sym} 440 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -200 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 440 -170 0 1 {name=l3 lab=pu1}
C {lab_pin.sym} 440 -200 0 1 {name=l4 lab=VDD}
T {two 6/10 halves of one 6/20 unit: in the cards' L range, 120 um2 for sigma(Vt) 0.2 mV at Avt 2.2 mV.um} 480 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 420 -70 0 0 {name=MP2 w=6e-6 l=10e-6}
C {lab_pin.sym} 440 -100 0 1 {name=l5 lab=pu1}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 440 -40 0 1 {name=l7 lab=up}
C {lab_pin.sym} 440 -70 0 1 {name=l8 lab=VDD}
T {switches} 1100 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1120 -200 0 0 {name=MP3 w=1e-6 l=1e-6}
C {lab_pin.sym} 1140 -230 0 1 {name=l9 lab=up}
C {lab_pin.sym} 1100 -200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 1140 -170 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 1140 -200 0 1 {name=l12 lab=VDD}
T {1 um square: deep triode at 300 nA, 10 fF on the previous node} 1180 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1120 -70 0 0 {name=MN11 w=1e-6 l=1e-6}
C {lab_pin.sym} 1140 -100 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1100 -70 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1140 -40 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 1140 -70 0 1 {name=l16 lab=VSS}
T {1 um square, as the PMOS switch} 1180 -80 0 0 0.2 0.2 {}
T {NMOS starver} 1800 -300 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 -200 0 0 {name=MN1 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 -230 0 1 {name=l17 lab=dn}
C {lab_pin.sym} 1800 -200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1840 -170 0 1 {name=l19 lab=dn1}
C {lab_pin.sym} 1840 -200 0 1 {name=l20 lab=VSS}
T {ten 3.8/10 units of one 3.8/100 starver: 380 um2 for sigma(Vt) 0.2 mV at Avt 3.9 mV.um; the single 100 um device was 20 to 60 % off this stack in the cards} 1880 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 -70 0 0 {name=MN2 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 -100 0 1 {name=l21 lab=dn1}
C {lab_pin.sym} 1800 -70 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1840 -40 0 1 {name=l23 lab=dn2}
C {lab_pin.sym} 1840 -70 0 1 {name=l24 lab=VSS}
C {lv_nmos.sym} 1820 60 0 0 {name=MN3 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 30 0 1 {name=l25 lab=dn2}
C {lab_pin.sym} 1800 60 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1840 90 0 1 {name=l27 lab=dn3}
C {lab_pin.sym} 1840 60 0 1 {name=l28 lab=VSS}
C {lv_nmos.sym} 1820 190 0 0 {name=MN4 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 160 0 1 {name=l29 lab=dn3}
C {lab_pin.sym} 1800 190 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1840 220 0 1 {name=l31 lab=dn4}
C {lab_pin.sym} 1840 190 0 1 {name=l32 lab=VSS}
C {lv_nmos.sym} 1820 320 0 0 {name=MN5 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 290 0 1 {name=l33 lab=dn4}
C {lab_pin.sym} 1800 320 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 1840 350 0 1 {name=l35 lab=dn5}
C {lab_pin.sym} 1840 320 0 1 {name=l36 lab=VSS}
C {lv_nmos.sym} 1820 450 0 0 {name=MN6 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 420 0 1 {name=l37 lab=dn5}
C {lab_pin.sym} 1800 450 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1840 480 0 1 {name=l39 lab=dn6}
C {lab_pin.sym} 1840 450 0 1 {name=l40 lab=VSS}
C {lv_nmos.sym} 1820 580 0 0 {name=MN7 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 550 0 1 {name=l41 lab=dn6}
C {lab_pin.sym} 1800 580 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1840 610 0 1 {name=l43 lab=dn7}
C {lab_pin.sym} 1840 580 0 1 {name=l44 lab=VSS}
C {lv_nmos.sym} 1820 710 0 0 {name=MN8 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 680 0 1 {name=l45 lab=dn7}
C {lab_pin.sym} 1800 710 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1840 740 0 1 {name=l47 lab=dn8}
C {lab_pin.sym} 1840 710 0 1 {name=l48 lab=VSS}
C {lv_nmos.sym} 1820 840 0 0 {name=MN9 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 810 0 1 {name=l49 lab=dn8}
C {lab_pin.sym} 1800 840 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1840 870 0 1 {name=l51 lab=dn9}
C {lab_pin.sym} 1840 840 0 1 {name=l52 lab=VSS}
C {lv_nmos.sym} 1820 970 0 0 {name=MN10 w=3.8e-6 l=10e-6}
C {lab_pin.sym} 1840 940 0 1 {name=l53 lab=dn9}
C {lab_pin.sym} 1800 970 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1840 1000 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1840 970 0 1 {name=l56 lab=VSS}
