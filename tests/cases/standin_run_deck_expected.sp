sweep testbench
.include "/run/header.spice"
.include "/run/cells.spice"
* ==========================================================================
* standin_run_deck.sp: model, cell and parameter lines of a bench deck
* ==========================================================================

* dropped: .lib cornerMOSlv.lib mos_tt
.include "/work/benches/fixture.spice"
.include "/work/spice/level.spice"
* dropped: .include build/netlist/alpha.spice
* dropped: .param vdd  = 1.0
* dropped: .param vddl = 1.2
* dropped: .param csens = 5.0e-12
.param rh    = 50
* dropped: .temp 27

vsupply vdd 0 {vdd}
.end
