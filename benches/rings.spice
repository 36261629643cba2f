* ==========================================================================
* rings.spice: grosc_core with b_out held, for ring-only runs
* ==========================================================================

.include ../spice/grosc_core.spice
.include ../spice/sensor.spice
.include supplies.spice

* --------------------------------------------------------------------------
* Core, sensor and the held b_out
* --------------------------------------------------------------------------
* The core is the first instance that draws mismatch, as it is inside
* grosc_analog, so a seed gives the same core as in the whole macro.
xcore vdda 0 ibias en sense bout_held
+ co[8] co[7] co[6] co[5] co[4] co[3] co[2] co[1] co[0]
+ cm[6] cm[5] cm[4] cm[3] cm[2] cm[1] cm[0]
+ stap stapb dtap dtapb run grosc_core
xsensor sense 0 vdda sensor rh={rh} csens={csens}

vbout bout_src 0 pwl(0 0 {t_bout} 0 {t_bout + 5n} {vdd})
rbout bout_src bout_held 10k                              $ flip-flop output
xwstap stap 0 cparasitic C=10f                            $ flip-flop inputs
xwdtap dtap 0 cparasitic C=10f
