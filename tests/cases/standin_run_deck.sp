sweep testbench
* ==========================================================================
* standin_run_deck.sp: model, cell and parameter lines of a bench deck
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.include fixture.spice
.include "../spice/level.spice"
.include build/netlist/alpha.spice
.param vdd  = 1.0
.param vddl = 1.2
.param csens = 5.0e-12
.param rh    = 50
.temp 27

vsupply vdd 0 {vdd}
.end
