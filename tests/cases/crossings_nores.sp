shifter testbench
* ==========================================================================
* crossings_nores.sp: corner block without a resistor line, VDDA as vdda
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdda = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/lshift.spice
.end
