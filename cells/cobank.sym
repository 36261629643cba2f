v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -100 50 -100 {}
L 4 50 -100 50 100 {}
L 4 50 100 -50 100 {}
L 4 -50 100 -50 -100 {}
L 4 -70 -80 -50 -80 {}
T {CO8} -46 -86 0 0 0.15 0.15 {}
L 4 -70 -60 -50 -60 {}
T {CO7} -46 -66 0 0 0.15 0.15 {}
L 4 -70 -40 -50 -40 {}
T {CO6} -46 -46 0 0 0.15 0.15 {}
L 4 -70 -20 -50 -20 {}
T {CO5} -46 -26 0 0 0.15 0.15 {}
L 4 -70 0 -50 0 {}
T {CO4} -46 -6 0 0 0.15 0.15 {}
L 4 -70 20 -50 20 {}
T {CO3} -46 14 0 0 0.15 0.15 {}
L 4 -70 40 -50 40 {}
T {CO2} -46 34 0 0 0.15 0.15 {}
L 4 -70 60 -50 60 {}
T {CO1} -46 54 0 0 0.15 0.15 {}
L 4 -70 80 -50 80 {}
T {CO0} -46 74 0 0 0.15 0.15 {}
L 4 70 -80 50 -80 {}
T {TOP} 46 -86 0 1 0.15 0.15 {}
L 4 -10 -120 -10 -100 {}
T {VDD} -8 -98 0 0 0.15 0.15 {}
L 4 -10 120 -10 100 {}
T {VSS} -8 88 0 0 0.15 0.15 {}
B 5 -12.5 -122.5 -7.5 -117.5 {name=VDD dir=inout}
B 5 -12.5 117.5 -7.5 122.5 {name=VSS dir=inout}
B 5 67.5 -82.5 72.5 -77.5 {name=TOP dir=inout}
B 5 -72.5 -82.5 -67.5 -77.5 {name=CO8 dir=in}
B 5 -72.5 -62.5 -67.5 -57.5 {name=CO7 dir=in}
B 5 -72.5 -42.5 -67.5 -37.5 {name=CO6 dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=CO5 dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=CO4 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=CO3 dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=CO2 dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=CO1 dir=in}
B 5 -72.5 77.5 -67.5 82.5 {name=CO0 dir=in}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -125 0 0 0.2 0.2 {}
