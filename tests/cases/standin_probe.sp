stand-in probe deck
* ==========================================================================
* standin_probe.sp: supply, level, temperature and gate current of a header
* ==========================================================================

* The runner drops these lines, so the header's values hold.
.lib cornerMOSlv.lib mos_tt
.include build/netlist/stage.spice
.param vdd  = 5.0
.param vddl = 5.0
.temp 100

.include standin_probe_load.spice

vsupply vdd  0 {vdd}
vlevel  vddl 0 {vddl}
vgate   gate 0 {vdd}
xload   gate vdd standin_probe_load

* tc1 = 1 %/K against the 27 C default of tnom
vsense  vdd sense 0
rtemp   sense 0 1k tc1=0.01

.control
op
let supply_v = v(vdd)
let level_v  = v(vddl)
let temp_c   = 27 + (v(vdd) / i(vsense) / 1k - 1) / 0.01
let gate_a   = @n.xload.xn.nsg13_lv_nmos[igs] + @n.xload.xn.nsg13_lv_nmos[igd] + @n.xload.xn.nsg13_lv_nmos[igb]
echo "supply_v = $&supply_v"
echo "level_v = $&level_v"
echo "temp_c = $&temp_c"
echo "gate_a = $&gate_a"
wrdata probe.txt v(vdd) v(vddl)
.endc
.end
