buffer testbench
* ==========================================================================
* crossings_no_block.sp: deck without a corner label
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd  = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/tapbuf.spice

* The lines below look like corner lines but lie outside the block.
.param vddl = 1.2
.temp 27
.lib cornerMOSlv.lib mos_tt

vsupply vdd 0 {vdd}
.control
echo "buffer_pass = 1"
.endc
.end
