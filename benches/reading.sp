grosc reading at typical, 50 %RH
* ==========================================================================
* reading.sp: one reading of the macro from the sensor model
* ==========================================================================

.include fixture.spice

* --------------------------------------------------------------------------
* Run settings
* --------------------------------------------------------------------------
* csens = 0 lets the sensor model take its capacitance from rh.
.param vdd       = 1.0
.param vddl      = 1.2
.param rh        = 50
.param csens     = 0
.param co        = 256
.param cm        = 64
.param t_enable  = 10e-6

.control
save time v(clk) v(bout) v(vddl)
set wr_singlescale
set wr_vecnames
option numdgt=15

* The kit's cards need trtol 1 to carry the whole macro, as in the loop bench.
option trtol=1
tran 1u 6.0m 0 2u
wrdata reading.txt v(clk) v(bout) v(vddl)
.endc

.end
