* ==========================================================================
* standin_probe_load.spice: one sg13_lv_nmos with its gate on the supply
* ==========================================================================

.subckt standin_probe_load gate vdd
xn    drain gate 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rload vdd drain 100k
.ends standin_probe_load
