v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {IBIAS} -56 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {EN} -56 -16 0 0 0.15 0.15 {}
L 4 80 -30 60 -30 {}
T {NBS} 56 -36 0 1 0.15 0.15 {}
L 4 80 -10 60 -10 {}
T {PBS} 56 -16 0 1 0.15 0.15 {}
L 4 80 10 60 10 {}
T {NBD} 56 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {PBD} 56 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {RUN} 56 44 0 1 0.15 0.15 {}
L 4 80 70 60 70 {}
T {RUNB} 56 64 0 1 0.15 0.15 {}
L 4 -20 -70 -20 -50 {}
T {VDD} -18 -48 0 0 0.15 0.15 {}
L 4 -20 110 -20 90 {}
T {VSS} -18 78 0 0 0.15 0.15 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
B 5 -22.5 107.5 -17.5 112.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IBIAS dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=NBS dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=PBS dir=out}
B 5 77.5 7.5 82.5 12.5 {name=NBD dir=out}
B 5 77.5 27.5 82.5 32.5 {name=PBD dir=out}
B 5 77.5 47.5 82.5 52.5 {name=RUN dir=out}
B 5 77.5 67.5 82.5 72.5 {name=RUNB dir=out}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
