long starver against a stack of in-range units
* ==========================================================================
* long_devices.sp: 100 um starver against a stack of 10 um units
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.0
.temp 27

* --------------------------------------------------------------------------
* Devices at the ring's bias
* --------------------------------------------------------------------------
* Each pair takes 300 nA (NMOS) or 300 nA (PMOS) through its diode-connected
* long device; the stack shares the gate and the same drain voltage, so the
* ratio of the currents and of gm is read at the bias point.
.param nbias = 300n
.param pbias = 300n
.param vdrain = 0.5

inl 0 gnl {nbias}
xnl gnl gnl 0 0 sg13_lv_nmos w=3.8e-6 l=100e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
vns dns 0 {vdrain}
xn1  dns gnl ns1 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn2  ns1 gnl ns2 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn3  ns2 gnl ns3 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn4  ns3 gnl ns4 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn5  ns4 gnl ns5 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn6  ns5 gnl ns6 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn7  ns6 gnl ns7 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn8  ns7 gnl ns8 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn9  ns8 gnl ns9 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
xn10 ns9 gnl 0   0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6
vnl dnl 0 {vdrain}
xnc dnl gnl 0 0 sg13_lv_nmos w=3.8e-6 l=100e-6 ng=1 m=1 as=1.29e-12 ad=1.29e-12 ps=8.28e-6 pd=8.28e-6

vsupply vdd 0 {vdd}
ipl gpl 0 {pbias}
xpl gpl gpl vdd vdd sg13_lv_pmos w=6e-6 l=20e-6 ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
vps dps 0 {vdd - vdrain}
xp1 dps gpl ps1 vdd sg13_lv_pmos w=6e-6 l=10e-6 ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
xp2 ps1 gpl vdd vdd sg13_lv_pmos w=6e-6 l=10e-6 ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6
vpl dpl 0 {vdd - vdrain}
xpc dpl gpl vdd vdd sg13_lv_pmos w=6e-6 l=20e-6 ng=1 m=1 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6

* --------------------------------------------------------------------------
* Current and gm ratio at the bias point
* --------------------------------------------------------------------------
* gm is the current change for a 1 mV step of the shared gate, applied by
* adding 1 % to the diode current and rescaling by the diode's own step.
.control
set num_threads=1
op
let n_stack = -i(vns)
let n_long  = -i(vnl)
let p_stack = i(vps)
let p_long  = i(vpl)
let i_n_ratio = n_stack / n_long
let i_p_ratio = p_stack / p_long
print i_n_ratio i_p_ratio
set ns = $&n_stack
set nl = $&n_long
set ps = $&p_stack
set pl = $&p_long
alter inl dc = 303n
alter ipl dc = 303n
op
let gm_n_ratio = ((-i(vns)) - $ns) / ((-i(vnl)) - $nl)
let gm_p_ratio = (i(vps) - $ps) / (i(vpl) - $pl)
print gm_n_ratio gm_p_ratio
.endc
.end
