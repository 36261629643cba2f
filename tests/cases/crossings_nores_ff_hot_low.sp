shifter testbench
* ==========================================================================
* crossings_nores.sp: corner block without a resistor line, VDDA as vdda
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.param vdda = 0.9
.param vddl = 1.08
.temp 70

.include build/netlist/lshift.spice
.end
