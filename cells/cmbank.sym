v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -90 50 -90 {}
L 4 50 -90 50 90 {}
L 4 50 90 -50 90 {}
L 4 -50 90 -50 -90 {}
L 4 -70 -70 -50 -70 {}
T {BOUT} -46 -76 0 0 0.15 0.15 {}
L 4 -70 -50 -50 -50 {}
T {CM6} -46 -56 0 0 0.15 0.15 {}
L 4 -70 -30 -50 -30 {}
T {CM5} -46 -36 0 0 0.15 0.15 {}
L 4 -70 -10 -50 -10 {}
T {CM4} -46 -16 0 0 0.15 0.15 {}
L 4 -70 10 -50 10 {}
T {CM3} -46 4 0 0 0.15 0.15 {}
L 4 -70 30 -50 30 {}
T {CM2} -46 24 0 0 0.15 0.15 {}
L 4 -70 50 -50 50 {}
T {CM1} -46 44 0 0 0.15 0.15 {}
L 4 -70 70 -50 70 {}
T {CM0} -46 64 0 0 0.15 0.15 {}
L 4 70 -70 50 -70 {}
T {TOP} 46 -76 0 1 0.15 0.15 {}
L 4 -10 -110 -10 -90 {}
T {VDD} -8 -88 0 0 0.15 0.15 {}
L 4 -10 110 -10 90 {}
T {VSS} -8 78 0 0 0.15 0.15 {}
B 5 -12.5 -112.5 -7.5 -107.5 {name=VDD dir=inout}
B 5 -12.5 107.5 -7.5 112.5 {name=VSS dir=inout}
B 5 67.5 -72.5 72.5 -67.5 {name=TOP dir=inout}
B 5 -72.5 -72.5 -67.5 -67.5 {name=BOUT dir=in}
B 5 -72.5 -52.5 -67.5 -47.5 {name=CM6 dir=in}
B 5 -72.5 -32.5 -67.5 -27.5 {name=CM5 dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=CM4 dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=CM3 dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=CM2 dir=in}
B 5 -72.5 47.5 -67.5 52.5 {name=CM1 dir=in}
B 5 -72.5 67.5 -67.5 72.5 {name=CM0 dir=in}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -115 0 0 0.2 0.2 {}
