grosc loop at mid codes, 5.0 and 6.5 pF
* ==========================================================================
* loop.sp: whole macro locking at the ends of the span
* ==========================================================================

.include fixture.spice

* --------------------------------------------------------------------------
* Run settings
* --------------------------------------------------------------------------
* 64 cycles to lock and 256 to measure need about 7 ms after the bias
* settles, at the 21 us period of 6.5 pF.
.param vdd       = 1.0
.param vddl      = 1.2
.param rh        = 50
.param csens     = 5.0e-12
.param co        = 256
.param cm        = 64
.param t_enable  = 10e-6

.control
save time v(clk) v(bout) v(vdda) v(vddl) i(vdda) i(vddl)
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 1u 9.5m 0 2u
wrdata loop_low.txt v(clk) v(bout) v(vdda) v(vddl) i(vdda) i(vddl)

alterparam csens = 6.5e-12
reset
tran 1u 9.5m 0 2u
wrdata loop_high.txt v(clk) v(bout) v(vdda) v(vddl) i(vdda) i(vddl)

rusage cputime
.endc

.end
