v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf.sch: four starved stages from ring node 4} 0 -340 0 0 0.4 0.4 {}
C {iopin.sym} 20 -280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 20 -250 0 0 {name=p_vss lab=VSS}
C {ipin.sym} 20 -220 0 0 {name=p_in lab=IN}
C {opin.sym} 20 -190 0 0 {name=p_out lab=OUT}
C {opin.sym} 20 -160 0 0 {name=p_outb lab=OUTB}
C {ipin.sym} 20 -130 0 0 {name=p_nb lab=NB}
C {ipin.sym} 20 -100 0 0 {name=p_pb lab=PB}
C {ipin.sym} 20 -70 0 0 {name=p_run lab=RUN}
C {ipin.sym} 20 -40 0 0 {name=p_runb lab=RUNB}
T {first stage, sees the ring node} 400 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 420 -200 0 0 {name=MP11 w=0.6e-6 l=10e-6}
C {lab_pin.sym} 440 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -200 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 440 -170 0 1 {name=l3 lab=tp1}
C {lab_pin.sym} 440 -200 0 1 {name=l4 lab=VDD}
T {about 60 nA: bounds the crowbar while node 4 ramps over microseconds} 480 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 420 -70 0 0 {name=MP12 w=1e-6 l=1e-6}
C {lab_pin.sym} 440 -100 0 1 {name=l5 lab=tp1}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 440 -40 0 1 {name=l7 lab=mid1}
C {lab_pin.sym} 440 -70 0 1 {name=l8 lab=VDD}
T {ring stage switches} 480 -80 0 0 0.2 0.2 {}
C {lv_nmos.sym} 420 60 0 0 {name=MN12 w=1e-6 l=1e-6}
C {lab_pin.sym} 440 30 0 1 {name=l9 lab=mid1}
C {lab_pin.sym} 400 60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 440 90 0 1 {name=l11 lab=tn1}
C {lab_pin.sym} 440 60 0 1 {name=l12 lab=VSS}
C {lv_nmos.sym} 420 190 0 0 {name=MN11 w=0.38e-6 l=10e-6}
C {lab_pin.sym} 440 160 0 1 {name=l13 lab=tn1}
C {lab_pin.sym} 400 190 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 440 220 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 190 0 1 {name=l16 lab=VSS}
T {about 300 nA, a tenth of a 3.8/10 unit} 480 180 0 0 0.2 0.2 {}
T {second stage} 1100 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1120 -200 0 0 {name=MP21 w=0.6e-6 l=10e-6}
C {lab_pin.sym} 1140 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1100 -200 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1140 -170 0 1 {name=l19 lab=tp2}
C {lab_pin.sym} 1140 -200 0 1 {name=l20 lab=VDD}
T {as the first stage} 1180 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1120 -70 0 0 {name=MP22 w=1e-6 l=1e-6}
C {lab_pin.sym} 1140 -100 0 1 {name=l21 lab=tp2}
C {lab_pin.sym} 1100 -70 0 0 {name=l22 lab=mid1}
C {lab_pin.sym} 1140 -40 0 1 {name=l23 lab=mid2}
C {lab_pin.sym} 1140 -70 0 1 {name=l24 lab=VDD}
C {lv_nmos.sym} 1120 60 0 0 {name=MN22 w=1e-6 l=1e-6}
C {lab_pin.sym} 1140 30 0 1 {name=l25 lab=mid2}
C {lab_pin.sym} 1100 60 0 0 {name=l26 lab=mid1}
C {lab_pin.sym} 1140 90 0 1 {name=l27 lab=tn2}
C {lab_pin.sym} 1140 60 0 1 {name=l28 lab=VSS}
C {lv_nmos.sym} 1120 190 0 0 {name=MN21 w=0.38e-6 l=10e-6}
C {lab_pin.sym} 1140 160 0 1 {name=l29 lab=tn2}
C {lab_pin.sym} 1100 190 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1140 220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 190 0 1 {name=l32 lab=VSS}
T {output stages} 1800 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1820 -200 0 0 {name=MP31 w=6e-6 l=10e-6}
C {lab_pin.sym} 1840 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1800 -200 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1840 -170 0 1 {name=l35 lab=tp3}
C {lab_pin.sym} 1840 -200 0 1 {name=l36 lab=VDD}
T {about 0.6 uA: edges of tens of ns into the flip-flop and shifter} 1880 -210 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1820 -70 0 0 {name=MP32 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1840 -100 0 1 {name=l37 lab=tp3}
C {lab_pin.sym} 1800 -70 0 0 {name=l38 lab=mid2}
C {lab_pin.sym} 1840 -40 0 1 {name=l39 lab=OUTB}
C {lab_pin.sym} 1840 -70 0 1 {name=l40 lab=VDD}
T {small switches, light load on mid2} 1880 -80 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1820 60 0 0 {name=MN32 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1840 30 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 1800 60 0 0 {name=l42 lab=mid2}
C {lab_pin.sym} 1840 90 0 1 {name=l43 lab=tn3}
C {lab_pin.sym} 1840 60 0 1 {name=l44 lab=VSS}
C {lv_nmos.sym} 1820 190 0 0 {name=MN31 w=1.5e-6 l=10e-6}
C {lab_pin.sym} 1840 160 0 1 {name=l45 lab=tn3}
C {lab_pin.sym} 1800 190 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1840 220 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1840 190 0 1 {name=l48 lab=VSS}
T {about 1 uA} 1880 180 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1820 320 0 0 {name=MP41 w=6e-6 l=10e-6}
C {lab_pin.sym} 1840 290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1800 320 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1840 350 0 1 {name=l51 lab=tp4}
C {lab_pin.sym} 1840 320 0 1 {name=l52 lab=VDD}
T {as the third stage} 1880 310 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1820 450 0 0 {name=MP42 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1840 420 0 1 {name=l53 lab=tp4}
C {lab_pin.sym} 1800 450 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 1840 480 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 1840 450 0 1 {name=l56 lab=VDD}
C {lv_nmos.sym} 1820 580 0 0 {name=MN42 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1840 550 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1800 580 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 1840 610 0 1 {name=l59 lab=tn4}
C {lab_pin.sym} 1840 580 0 1 {name=l60 lab=VSS}
C {lv_nmos.sym} 1820 710 0 0 {name=MN41 w=1.5e-6 l=10e-6}
C {lab_pin.sym} 1840 680 0 1 {name=l61 lab=tn4}
C {lab_pin.sym} 1800 710 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 1840 740 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 710 0 1 {name=l64 lab=VSS}
T {reset while RUN is low} 2500 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2520 -200 0 0 {name=MP5 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2540 -230 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2500 -200 0 0 {name=l66 lab=RUN}
C {lab_pin.sym} 2540 -170 0 1 {name=l67 lab=mid1}
C {lab_pin.sym} 2540 -200 0 1 {name=l68 lab=VDD}
T {holds every stage output while the starvers are off} 2580 -210 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2520 -70 0 0 {name=MN5 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2540 -100 0 1 {name=l69 lab=mid2}
C {lab_pin.sym} 2500 -70 0 0 {name=l70 lab=RUNB}
C {lab_pin.sym} 2540 -40 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2540 -70 0 1 {name=l72 lab=VSS}
C {lv_pmos.sym} 2520 60 0 0 {name=MP6 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2540 30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2500 60 0 0 {name=l74 lab=RUN}
C {lab_pin.sym} 2540 90 0 1 {name=l75 lab=OUTB}
C {lab_pin.sym} 2540 60 0 1 {name=l76 lab=VDD}
C {lv_nmos.sym} 2520 190 0 0 {name=MN6 w=0.15e-6 l=0.13e-6}
C {lab_pin.sym} 2540 160 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 2500 190 0 0 {name=l78 lab=RUNB}
C {lab_pin.sym} 2540 220 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2540 190 0 1 {name=l80 lab=VSS}
