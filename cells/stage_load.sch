v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage_load.sch: loaded stage, four unit starvers a side} 0 -340 0 0 0.4 0.4 {}
C {lv_pmos.sym} 200 -180 0 1 {name=MP1 w=6e-6 l=20e-6}
C {lab_pin.sym} 180 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -180 0 1 {name=l2 lab=PB}
C {lab_pin.sym} 180 -150 0 0 {name=l3 lab=np}
C {lab_pin.sym} 180 -180 0 0 {name=l4 lab=VDD}
T {unit starver, as in stage: k = 4 keeps 4 k Cd / C1 above 1.9 at 8.5 pF} 240 -200 0 0 0.2 0.2 {}
C {lv_pmos.sym} 500 -180 0 1 {name=MP2 w=6e-6 l=20e-6}
C {lab_pin.sym} 480 -210 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 520 -180 0 1 {name=l6 lab=PB}
C {lab_pin.sym} 480 -150 0 0 {name=l7 lab=np}
C {lab_pin.sym} 480 -180 0 0 {name=l8 lab=VDD}
T {unit starver, as in stage} 540 -200 0 0 0.2 0.2 {}
C {lv_pmos.sym} 800 -180 0 1 {name=MP3 w=6e-6 l=20e-6}
C {lab_pin.sym} 780 -210 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 -180 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 780 -150 0 0 {name=l11 lab=np}
C {lab_pin.sym} 780 -180 0 0 {name=l12 lab=VDD}
T {unit starver, as in stage} 840 -200 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1100 -180 0 1 {name=MP4 w=6e-6 l=20e-6}
C {lab_pin.sym} 1080 -210 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1120 -180 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 1080 -150 0 0 {name=l15 lab=np}
C {lab_pin.sym} 1080 -180 0 0 {name=l16 lab=VDD}
T {unit starver, as in stage} 1140 -200 0 0 0.2 0.2 {}
C {lv_pmos.sym} 200 -60 0 1 {name=MP5 w=4e-6 l=1e-6}
C {lab_pin.sym} 180 -90 0 0 {name=l17 lab=np}
C {lab_pin.sym} 220 -60 0 1 {name=l18 lab=IN}
C {lab_pin.sym} 180 -30 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 180 -60 0 0 {name=l20 lab=VDD}
T {4 um: triode at 1.2 uA, 50 fF on node 5} 240 -80 0 0 0.2 0.2 {}
C {lv_nmos.sym} 200 60 0 1 {name=MN5 w=4e-6 l=1e-6}
C {lab_pin.sym} 180 30 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 220 60 0 1 {name=l22 lab=IN}
C {lab_pin.sym} 180 90 0 0 {name=l23 lab=nn}
C {lab_pin.sym} 180 60 0 0 {name=l24 lab=VSS}
T {as the PMOS switch} 240 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 200 180 0 1 {name=MN1 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 180 150 0 0 {name=l25 lab=nn}
C {lab_pin.sym} 220 180 0 1 {name=l26 lab=NB}
C {lab_pin.sym} 180 210 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 180 180 0 0 {name=l28 lab=VSS}
T {unit starver, as in stage: repeated, never m, so each draws its own mismatch} 240 160 0 0 0.2 0.2 {}
C {lv_nmos.sym} 500 180 0 1 {name=MN2 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 480 150 0 0 {name=l29 lab=nn}
C {lab_pin.sym} 520 180 0 1 {name=l30 lab=NB}
C {lab_pin.sym} 480 210 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 480 180 0 0 {name=l32 lab=VSS}
T {unit starver, as in stage} 540 160 0 0 0.2 0.2 {}
C {lv_nmos.sym} 800 180 0 1 {name=MN3 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 780 150 0 0 {name=l33 lab=nn}
C {lab_pin.sym} 820 180 0 1 {name=l34 lab=NB}
C {lab_pin.sym} 780 210 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 780 180 0 0 {name=l36 lab=VSS}
T {unit starver, as in stage} 840 160 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1100 180 0 1 {name=MN4 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 1080 150 0 0 {name=l37 lab=nn}
C {lab_pin.sym} 1120 180 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 1080 210 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1080 180 0 0 {name=l40 lab=VSS}
T {unit starver, as in stage} 1140 160 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=IN}
C {opin.sym} -200 -150 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=NB}
C {ipin.sym} -200 -90 0 0 {name=p6 lab=PB}
