grosc loop at mid codes, 5.0 and 6.5 pF
* ==========================================================================
* loop.sp: whole macro from enable through lock at both span ends
* ==========================================================================

.include fixture.spice

* --------------------------------------------------------------------------
* Run settings
* --------------------------------------------------------------------------
* RUN comes about 0.22 ms after enable and the lines settle over the next
* 0.3 ms. The 272 cycles up to the window's end take about 5.3 ms at 5.0 pF
* and 5.6 ms at 6.5 pF.
.param vdd       = 1.0
.param vddl      = 1.2
.param rh        = 50
.param csens     = 5.0e-12
.param co        = 256
.param cm        = 64
.param t_enable  = 10e-6

.control
save time v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 1u 5.8m 0 2u
wrdata loop_low.txt v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
rusage all

alterparam csens = 6.5e-12
reset
tran 1u 6.3m 0 2u
wrdata loop_high.txt v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
rusage all
.endc

.end
