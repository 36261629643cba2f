v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
T {D} -35 -25 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {CK} -35 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {RN} -35 15 0 0 0.15 0.15 {}
L 4 60 -10 40 -10 {}
T {Q} 35 -15 0 1 0.15 0.15 {}
L 4 60 10 40 10 {}
T {QN} 35 5 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CK dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=RN dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=Q dir=out}
B 5 57.5 7.5 62.5 12.5 {name=QN dir=out}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
