v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage_load.sch: starved inverter with six unit starvers a side} 0 -340 0 0 0.4 0.4 {}
C {iopin.sym} 20 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 20 -250 0 0 {name=p_vss lab=VSS}
C {ipin.sym} 20 -220 0 0 {name=p_in lab=IN}
C {opin.sym} 20 -190 0 0 {name=p_out lab=OUT}
C {ipin.sym} 20 -160 0 0 {name=p_nb lab=NB}
C {ipin.sym} 20 -130 0 0 {name=p_pb lab=PB}
T {PMOS starvers} 400 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 420 -200 0 0 {name=MP1 w=36e-6 l=10e-6 ng=6}
C {lab_pin.sym} 440 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -200 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 440 -170 0 1 {name=l3 lab=pu1}
C {lab_pin.sym} 440 -200 0 1 {name=l4 lab=VDD}
T {six unit starvers in parallel, drawn as one stack of six-finger 6/10 devices that share each stack node} 480 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 420 -70 0 0 {name=MP2 w=36e-6 l=10e-6 ng=6}
C {lab_pin.sym} 440 -100 0 1 {name=l5 lab=pu1}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 440 -40 0 1 {name=l7 lab=up}
C {lab_pin.sym} 440 -70 0 1 {name=l8 lab=VDD}
T {switches} 1100 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1120 -200 0 0 {name=MP3 w=6e-6 l=1e-6 ng=6}
C {lab_pin.sym} 1140 -230 0 1 {name=l9 lab=up}
C {lab_pin.sym} 1100 -200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 1140 -170 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 1140 -200 0 1 {name=l12 lab=VDD}
T {six unit switches: 1.8 uA stays in deep triode} 1180 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1120 -70 0 0 {name=MN11 w=6e-6 l=1e-6 ng=6}
C {lab_pin.sym} 1140 -100 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1100 -70 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1140 -40 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 1140 -70 0 1 {name=l16 lab=VSS}
T {six unit switches, as the PMOS} 1180 -80 0 0 0.2 0.2 {}
T {NMOS starvers} 1800 -300 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 -200 0 0 {name=MN1 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 -230 0 1 {name=l17 lab=dn}
C {lab_pin.sym} 1800 -200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1840 -170 0 1 {name=l19 lab=dn1}
C {lab_pin.sym} 1840 -200 0 1 {name=l20 lab=VSS}
T {six unit starvers, one stack of six-finger 3.8/10 devices: node 1 reaches its rail and settles within 2 mV before the DCO clock edge} 1880 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 -70 0 0 {name=MN2 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 -100 0 1 {name=l21 lab=dn1}
C {lab_pin.sym} 1800 -70 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1840 -40 0 1 {name=l23 lab=dn2}
C {lab_pin.sym} 1840 -70 0 1 {name=l24 lab=VSS}
C {lv_nmos.sym} 1820 60 0 0 {name=MN3 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 30 0 1 {name=l25 lab=dn2}
C {lab_pin.sym} 1800 60 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1840 90 0 1 {name=l27 lab=dn3}
C {lab_pin.sym} 1840 60 0 1 {name=l28 lab=VSS}
C {lv_nmos.sym} 1820 190 0 0 {name=MN4 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 160 0 1 {name=l29 lab=dn3}
C {lab_pin.sym} 1800 190 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1840 220 0 1 {name=l31 lab=dn4}
C {lab_pin.sym} 1840 190 0 1 {name=l32 lab=VSS}
C {lv_nmos.sym} 1820 320 0 0 {name=MN5 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 290 0 1 {name=l33 lab=dn4}
C {lab_pin.sym} 1800 320 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 1840 350 0 1 {name=l35 lab=dn5}
C {lab_pin.sym} 1840 320 0 1 {name=l36 lab=VSS}
C {lv_nmos.sym} 1820 450 0 0 {name=MN6 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 420 0 1 {name=l37 lab=dn5}
C {lab_pin.sym} 1800 450 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1840 480 0 1 {name=l39 lab=dn6}
C {lab_pin.sym} 1840 450 0 1 {name=l40 lab=VSS}
C {lv_nmos.sym} 1820 580 0 0 {name=MN7 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 550 0 1 {name=l41 lab=dn6}
C {lab_pin.sym} 1800 580 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1840 610 0 1 {name=l43 lab=dn7}
C {lab_pin.sym} 1840 580 0 1 {name=l44 lab=VSS}
C {lv_nmos.sym} 1820 710 0 0 {name=MN8 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 680 0 1 {name=l45 lab=dn7}
C {lab_pin.sym} 1800 710 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1840 740 0 1 {name=l47 lab=dn8}
C {lab_pin.sym} 1840 710 0 1 {name=l48 lab=VSS}
C {lv_nmos.sym} 1820 840 0 0 {name=MN9 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 810 0 1 {name=l49 lab=dn8}
C {lab_pin.sym} 1800 840 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1840 870 0 1 {name=l51 lab=dn9}
C {lab_pin.sym} 1840 840 0 1 {name=l52 lab=VSS}
C {lv_nmos.sym} 1820 970 0 0 {name=MN10 w=22.8e-6 l=10e-6 ng=6}
C {lab_pin.sym} 1840 940 0 1 {name=l53 lab=dn9}
C {lab_pin.sym} 1800 970 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1840 1000 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1840 970 0 1 {name=l56 lab=VSS}
