v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage.sch: current-starved inverter, one unit starver a side} 0 -300 0 0 0.4 0.4 {}
T {Avt 2.2 mV.um: sigma(Vt) 0.2 mV at 120 um2, Veff about 0.17 V at 300 nA} 240 -205 0 0 0.2 0.2 {}
T {1 um square: deep triode at 300 nA, 10 fF on the previous node} 240 -85 0 0 0.2 0.2 {}
T {1 um square, as the PMOS switch} 240 25 0 0 0.2 0.2 {}
T {Avt 3.9 mV.um: sigma(Vt) 0.2 mV at 380 um2, Veff about 0.23 V at 300 nA} 240 145 0 0 0.2 0.2 {}
C {lv_pmos.sym} 200 -180 0 1 {name=MP1 w=6e-6 l=20e-6}
C {lv_pmos.sym} 200 -60 0 1 {name=MP2 w=1e-6 l=1e-6}
C {lv_nmos.sym} 200 60 0 1 {name=MN2 w=1e-6 l=1e-6}
C {lv_nmos.sym} 200 180 0 1 {name=MN1 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 180 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -180 0 1 {name=l2 lab=PB}
C {lab_pin.sym} 180 -150 0 0 {name=l3 lab=np}
C {lab_pin.sym} 180 -180 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 180 -90 0 0 {name=l5 lab=np}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 180 -60 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 180 30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 220 60 0 1 {name=l10 lab=IN}
C {lab_pin.sym} 180 90 0 0 {name=l11 lab=nn}
C {lab_pin.sym} 180 60 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 180 150 0 0 {name=l13 lab=nn}
C {lab_pin.sym} 220 180 0 1 {name=l14 lab=NB}
C {lab_pin.sym} 180 210 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 180 0 0 {name=l16 lab=VSS}
C {iopin.sym} 20 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -170 0 0 {name=p3 lab=IN}
C {opin.sym} 20 -140 0 0 {name=p4 lab=OUT}
C {ipin.sym} 20 -110 0 0 {name=p5 lab=NB}
C {ipin.sym} 20 -80 0 0 {name=p6 lab=PB}
