buffer testbench
* ==========================================================================
* crossings_deck.sp: corner block with a resistor line
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd  = 1.1
.param vddl = 1.32
.temp 70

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
