* ==========================================================================
* fixture.spice: supplies, codes, sensor and loads around grosc_analog
* ==========================================================================

.include ../spice/grosc_analog.spice
.include ../spice/sensor.spice
.include supplies.spice

* --------------------------------------------------------------------------
* Macro, sensor and counter-side loads
* --------------------------------------------------------------------------
xdut vdda vddl 0 ibias en sense
+ co[8] co[7] co[6] co[5] co[4] co[3] co[2] co[1] co[0]
+ cm[6] cm[5] cm[4] cm[3] cm[2] cm[1] cm[0]
+ bout clk grosc_analog
xsensor sense 0 vdda sensor rh={rh} csens={csens}
xwbout bout 0 cparasitic C=10f                            $ counter input and route
xwclk  clk  0 cparasitic C=10f
