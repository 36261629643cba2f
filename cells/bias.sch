v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch: shared mirror with a filtered line pair for each ring} 0 -340 0 0 0.4 0.4 {}
T {shared diodes} 0 -300 0 0 0.2 0.2 {}
C {lv_nmos.sym} 200 0 0 1 {name=MN0 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 180 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} 180 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=VSS}
T {unit starver as diode: 1:1 mirror at 300 nA} 240 -20 0 0 0.2 0.2 {}
C {lv_nmos.sym} 200 120 0 1 {name=MN1 w=1.27e-6 l=100e-6}
C {lab_pin.sym} 180 90 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 220 120 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} 180 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 180 120 0 0 {name=l8 lab=VSS}
T {a third of a starver: 100 nA PMOS branch} 240 100 0 0 0.2 0.2 {}
C {lv_pmos.sym} 200 -120 0 1 {name=MP0 w=2e-6 l=20e-6}
C {lab_pin.sym} 180 -150 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -120 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 180 -90 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 180 -120 0 0 {name=l12 lab=VDD}
T {a third of a starver: same density at 100 nA} 240 -140 0 0 0.2 0.2 {}
T {enable and pull-offs} 600 -300 0 0 0.2 0.2 {}
C {lv_nmos.sym} 800 0 0 1 {name=MN2 w=1e-6 l=1e-6}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=ENB}
C {lab_pin.sym} 780 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=VSS}
T {holds NB at VSS while EN is low} 840 -20 0 0 0.2 0.2 {}
C {lv_pmos.sym} 800 -120 0 1 {name=MP2 w=1e-6 l=1e-6}
C {lab_pin.sym} 780 -150 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 -120 0 1 {name=l18 lab=EN}
C {lab_pin.sym} 780 -90 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 780 -120 0 0 {name=l20 lab=VDD}
T {holds PB at VDD while EN is low} 840 -140 0 0 0.2 0.2 {}
C {lv_pmos.sym} 800 120 0 1 {name=MP3 w=0.5e-6 l=1e-6}
C {lab_pin.sym} 780 90 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 820 120 0 1 {name=l22 lab=EN}
C {lab_pin.sym} 780 150 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 780 120 0 0 {name=l24 lab=VDD}
T {EN inverter, static} 840 100 0 0 0.2 0.2 {}
C {lv_nmos.sym} 800 240 0 1 {name=MN3 w=0.5e-6 l=1e-6}
C {lab_pin.sym} 780 210 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 820 240 0 1 {name=l26 lab=EN}
C {lab_pin.sym} 780 270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 780 240 0 0 {name=l28 lab=VSS}
T {EN inverter, static} 840 220 0 0 0.2 0.2 {}
T {bypass timer} 1200 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1400 -120 0 1 {name=MP4 w=0.5e-6 l=1e-6}
C {lab_pin.sym} 1380 -150 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1420 -120 0 1 {name=l30 lab=EN}
C {lab_pin.sym} 1380 -90 0 0 {name=l31 lab=timer}
C {lab_pin.sym} 1380 -120 0 0 {name=l32 lab=VDD}
T {precharge while EN is low} 1440 -140 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1400 0 0 1 {name=MN4 w=0.15e-6 l=100e-6}
C {lab_pin.sym} 1380 -30 0 0 {name=l33 lab=timer}
C {lab_pin.sym} 1420 0 0 1 {name=l34 lab=IBIAS}
C {lab_pin.sym} 1380 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l36 lab=VSS}
T {about 10 nA once NB is up, so the timer starts with the bias} 1440 -20 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 -120 0 1 {name=MP6 w=0.5e-6 l=4e-6}
C {lab_pin.sym} 1780 -150 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1820 -120 0 1 {name=l42 lab=timer}
C {lab_pin.sym} 1780 -90 0 0 {name=l43 lab=bypb}
C {lab_pin.sym} 1780 -120 0 0 {name=l44 lab=VDD}
T {long channel: low crowbar on the slow timer ramp} 1840 -140 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1800 0 0 1 {name=MN6 w=0.5e-6 l=4e-6}
C {lab_pin.sym} 1780 -30 0 0 {name=l45 lab=bypb}
C {lab_pin.sym} 1820 0 0 1 {name=l46 lab=timer}
C {lab_pin.sym} 1780 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l48 lab=VSS}
T {long channel: low crowbar on the slow timer ramp} 1840 -20 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 120 0 1 {name=MP7 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1780 90 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 120 0 1 {name=l50 lab=bypb}
C {lab_pin.sym} 1780 150 0 0 {name=l51 lab=byp}
C {lab_pin.sym} 1780 120 0 0 {name=l52 lab=VDD}
T {sharp bypass edge} 1840 100 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1800 240 0 1 {name=MN7 w=0.5e-6 l=0.5e-6}
C {lab_pin.sym} 1780 210 0 0 {name=l53 lab=byp}
C {lab_pin.sym} 1820 240 0 1 {name=l54 lab=bypb}
C {lab_pin.sym} 1780 270 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1780 240 0 0 {name=l56 lab=VSS}
T {sharp bypass edge} 1840 220 0 0 0.2 0.2 {}
T {SCO ring lines} 2200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 -100 0 0 {name=RSN w=1e-6 l=31e-6 model=rhigh body=VSS m=1 b=0}
C {lab_pin.sym} 2300 -130 0 0 {name=l57 lab=IBIAS}
C {lab_pin.sym} 2300 -70 0 0 {name=l58 lab=NBS}
T {50 kOhm: 26 us with the decap} 2330 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 100 0 0 {name=RSP w=1e-6 l=31e-6 model=rhigh body=VSS m=1 b=0}
C {lab_pin.sym} 2300 70 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 2300 130 0 0 {name=l60 lab=PBS}
T {50 kOhm, as the NB resistor} 2330 90 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2600 -100 0 1 {name=MSN8 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2580 -130 0 0 {name=l61 lab=IBIAS}
C {lab_pin.sym} 2620 -100 0 1 {name=l62 lab=byp}
C {lab_pin.sym} 2580 -70 0 0 {name=l63 lab=NBS}
C {lab_pin.sym} 2580 -100 0 0 {name=l64 lab=VSS}
T {bypass, start-up only} 2640 -120 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2600 0 0 1 {name=MSP8 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2580 -30 0 0 {name=l65 lab=NBS}
C {lab_pin.sym} 2620 0 0 1 {name=l66 lab=bypb}
C {lab_pin.sym} 2580 30 0 0 {name=l67 lab=IBIAS}
C {lab_pin.sym} 2580 0 0 0 {name=l68 lab=VDD}
T {bypass, start-up only} 2640 -20 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2600 100 0 1 {name=MSN9 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2580 70 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 2620 100 0 1 {name=l70 lab=byp}
C {lab_pin.sym} 2580 130 0 0 {name=l71 lab=PBS}
C {lab_pin.sym} 2580 100 0 0 {name=l72 lab=VSS}
T {bypass, start-up only} 2640 80 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2600 200 0 1 {name=MSP9 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 2580 170 0 0 {name=l73 lab=PBS}
C {lab_pin.sym} 2620 200 0 1 {name=l74 lab=bypb}
C {lab_pin.sym} 2580 230 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 2580 200 0 0 {name=l76 lab=VDD}
T {bypass, start-up only} 2640 180 0 0 0.2 0.2 {}
T {DCO ring lines} 5600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5700 -100 0 0 {name=RDN w=1e-6 l=31e-6 model=rhigh body=VSS m=1 b=0}
C {lab_pin.sym} 5700 -130 0 0 {name=l121 lab=IBIAS}
C {lab_pin.sym} 5700 -70 0 0 {name=l122 lab=NBD}
T {50 kOhm: 26 us with the decap} 5730 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5700 100 0 0 {name=RDP w=1e-6 l=31e-6 model=rhigh body=VSS m=1 b=0}
C {lab_pin.sym} 5700 70 0 0 {name=l123 lab=pb}
C {lab_pin.sym} 5700 130 0 0 {name=l124 lab=PBD}
T {50 kOhm, as the NB resistor} 5730 90 0 0 0.2 0.2 {}
C {lv_nmos.sym} 6000 -100 0 1 {name=MDN8 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 5980 -130 0 0 {name=l125 lab=IBIAS}
C {lab_pin.sym} 6020 -100 0 1 {name=l126 lab=byp}
C {lab_pin.sym} 5980 -70 0 0 {name=l127 lab=NBD}
C {lab_pin.sym} 5980 -100 0 0 {name=l128 lab=VSS}
T {bypass, start-up only} 6040 -120 0 0 0.2 0.2 {}
C {lv_pmos.sym} 6000 0 0 1 {name=MDP8 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 5980 -30 0 0 {name=l129 lab=NBD}
C {lab_pin.sym} 6020 0 0 1 {name=l130 lab=bypb}
C {lab_pin.sym} 5980 30 0 0 {name=l131 lab=IBIAS}
C {lab_pin.sym} 5980 0 0 0 {name=l132 lab=VDD}
T {bypass, start-up only} 6040 -20 0 0 0.2 0.2 {}
C {lv_nmos.sym} 6000 100 0 1 {name=MDN9 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 5980 70 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 6020 100 0 1 {name=l134 lab=byp}
C {lab_pin.sym} 5980 130 0 0 {name=l135 lab=PBD}
C {lab_pin.sym} 5980 100 0 0 {name=l136 lab=VSS}
T {bypass, start-up only} 6040 80 0 0 0.2 0.2 {}
C {lv_pmos.sym} 6000 200 0 1 {name=MDP9 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 5980 170 0 0 {name=l137 lab=PBD}
C {lab_pin.sym} 6020 200 0 1 {name=l138 lab=bypb}
C {lab_pin.sym} 5980 230 0 0 {name=l139 lab=pb}
C {lab_pin.sym} 5980 200 0 0 {name=l140 lab=VDD}
T {bypass, start-up only} 6040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=CNS0 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l701 lab=NBS}
C {lab_pin.sym} 3000 -70 0 0 {name=l702 lab=VSS}
T {115 pF MIM: four give 20 times the 23 pF of eight starvers, with no gate leakage} 3030 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -100 0 0 {name=CNS1 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=l703 lab=NBS}
C {lab_pin.sym} 3300 -70 0 0 {name=l704 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3600 -100 0 0 {name=CNS2 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 0 {name=l705 lab=NBS}
C {lab_pin.sym} 3600 -70 0 0 {name=l706 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3900 -100 0 0 {name=CNS3 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -130 0 0 {name=l707 lab=NBS}
C {lab_pin.sym} 3900 -70 0 0 {name=l708 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 150 0 0 {name=CPS0 model=cap_cmim w=224e-6 l=224e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 120 0 0 {name=l709 lab=PBS}
C {lab_pin.sym} 3000 180 0 0 {name=l710 lab=VSS}
T {75 pF MIM: two give 20 times 7.5 pF} 3030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 150 0 0 {name=CPS1 model=cap_cmim w=224e-6 l=224e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 120 0 0 {name=l711 lab=PBS}
C {lab_pin.sym} 3300 180 0 0 {name=l712 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6400 -100 0 0 {name=CND0 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 -130 0 0 {name=l713 lab=NBD}
C {lab_pin.sym} 6400 -70 0 0 {name=l714 lab=VSS}
T {115 pF MIM: four give 20 times the 23 pF of eight starvers, with no gate leakage} 6430 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 -100 0 0 {name=CND1 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -130 0 0 {name=l715 lab=NBD}
C {lab_pin.sym} 6700 -70 0 0 {name=l716 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7000 -100 0 0 {name=CND2 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -130 0 0 {name=l717 lab=NBD}
C {lab_pin.sym} 7000 -70 0 0 {name=l718 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7300 -100 0 0 {name=CND3 model=cap_cmim w=276.8e-6 l=276.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7300 -130 0 0 {name=l719 lab=NBD}
C {lab_pin.sym} 7300 -70 0 0 {name=l720 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6400 150 0 0 {name=CPD0 model=cap_cmim w=224e-6 l=224e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 120 0 0 {name=l721 lab=PBD}
C {lab_pin.sym} 6400 180 0 0 {name=l722 lab=VSS}
T {75 pF MIM: two give 20 times 7.5 pF} 6430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 150 0 0 {name=CPD1 model=cap_cmim w=224e-6 l=224e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 120 0 0 {name=l723 lab=PBD}
C {lab_pin.sym} 6700 180 0 0 {name=l724 lab=VSS}
T {PB start-up boost} 400 -300 0 0 0.2 0.2 {}
C {lv_pmos.sym} 500 -120 0 1 {name=MP10 w=6e-6 l=20e-6}
C {lab_pin.sym} 480 -150 0 0 {name=l901 lab=VDD}
C {lab_pin.sym} 520 -120 0 1 {name=l902 lab=pb}
C {lab_pin.sym} 480 -90 0 0 {name=l903 lab=xb}
C {lab_pin.sym} 480 -120 0 0 {name=l904 lab=VDD}
T {three times MP0: same density, so PB is not moved} 540 -140 0 0 0.2 0.2 {}
C {lv_nmos.sym} 500 0 0 1 {name=MN10 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 480 -30 0 0 {name=l905 lab=xb}
C {lab_pin.sym} 520 0 0 1 {name=l906 lab=byp}
C {lab_pin.sym} 480 30 0 0 {name=l907 lab=pb}
C {lab_pin.sym} 480 0 0 0 {name=l908 lab=VSS}
T {joins the boost diode while the bypass is on} 540 -20 0 0 0.2 0.2 {}
C {lv_nmos.sym} 500 120 0 1 {name=MN11 w=3.8e-6 l=100e-6}
C {lab_pin.sym} 480 90 0 0 {name=l909 lab=pb}
C {lab_pin.sym} 520 120 0 1 {name=l910 lab=IBIAS}
C {lab_pin.sym} 480 150 0 0 {name=l911 lab=yb}
C {lab_pin.sym} 480 120 0 0 {name=l912 lab=VSS}
T {300 nA: PB charges four times faster} 540 100 0 0 0.2 0.2 {}
C {lv_nmos.sym} 500 240 0 1 {name=MN12 w=1e-6 l=0.5e-6}
C {lab_pin.sym} 480 210 0 0 {name=l913 lab=yb}
C {lab_pin.sym} 520 240 0 1 {name=l914 lab=byp}
C {lab_pin.sym} 480 270 0 0 {name=l915 lab=VSS}
C {lab_pin.sym} 480 240 0 0 {name=l916 lab=VSS}
T {boost off after start-up} 540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C5 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l951 lab=timer}
C {lab_pin.sym} 1600 330 0 0 {name=l952 lab=VSS}
T {25 pF MIM timing cap: releases near 1.8 ms at tt, no gate leakage} 1630 290 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=EN}
C {opin.sym} -200 -120 0 0 {name=p5 lab=NBS}
C {opin.sym} -200 -90 0 0 {name=p6 lab=PBS}
C {opin.sym} -200 -60 0 0 {name=p7 lab=NBD}
C {opin.sym} -200 -30 0 0 {name=p8 lab=PBD}
