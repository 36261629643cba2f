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
L 4 -60 -20 -40 -20 {}
T {IN} -36 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {NB} -36 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {PB} -36 14 0 0 0.15 0.15 {}
L 4 60 -20 40 -20 {}
T {OUT} 36 -26 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
T {VDD} 2 -38 0 0 0.15 0.15 {}
L 4 0 60 0 40 {}
T {VSS} 2 28 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=NB dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=PB dir=in}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -65 0 0 0.2 0.2 {}
