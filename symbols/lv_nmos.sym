v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="tcleval(@spiceprefix@name @pinlist sg13_lv_nmos w=@w l=@l ng=@ng m=1 as=[ev \{ 0.34e-6 * @w \} ] ad=[ev \{ 0.34e-6 * @w \} ] ps=[ev \{ 0.68e-6 + 2 * @w \} ] pd=[ev \{ 0.68e-6 + 2 * @w \} ] )"
template="name=M1 w=1e-6 l=1e-6 ng=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 7.5 -20 7.5 20 {}
L 4 2.5 -15 2.5 15 {}
L 4 -20 0 2.5 0 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
P 4 4 12.5 15 20 17.5 12.5 20 12.5 15 {fill=true}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {@w / @l} 25 5 0 0 0.15 0.15 {layer=13}
