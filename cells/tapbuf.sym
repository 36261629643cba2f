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
L 4 40 -30 40 90 {}
L 4 40 90 -40 90 {}
L 4 -40 90 -40 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 90 0 110 {}
L 4 -60 0 -40 0 {}
T {IN} -35 -5 0 0 0.15 0.15 {}
L 4 60 -10 40 -10 {}
T {OUT} 35 -15 0 1 0.15 0.15 {}
L 4 60 10 40 10 {}
T {OUTB} 35 5 0 1 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {NB} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {PB} -35 35 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
T {RUN} -35 55 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
T {RUNB} -35 75 0 0 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=OUT dir=out}
B 5 57.5 7.5 62.5 12.5 {name=OUTB dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=NB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=PB dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=RUN dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=RUNB dir=in}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -45 0 0 0.2 0.2 {}
