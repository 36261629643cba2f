v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -60 -10 -40 -10 {}
T {A} -35 -15 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {AN} -35 5 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {Y} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDL dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=AN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -45 0 0 0.2 0.2 {}
