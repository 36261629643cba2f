grosc loop at mid codes, 5.0 and 6.5 pF
* ==========================================================================
* loop.sp: whole macro from enable through lock at both span ends
* ==========================================================================

.include fixture.spice

* --------------------------------------------------------------------------
* Run settings
* --------------------------------------------------------------------------
* RUN comes about 0.22 ms after enable and the lines settle over the next
* 0.3 ms. At 21.6 us and 22.6 us of mean DCO period, 6.4 ms and 7.0 ms give
* 287 and 299 cycles, room for a lock by cycle 20 and the 256 measured.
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
option numdgt=15

* The kit's cards stop this deck at RUN with ngspice's default trtol of 7
* and carry it with trtol 1, at about five times the time points.
option trtol=1

tran 1u 6.4m 0 2u
wrdata loop_low.txt v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
rusage all

alterparam csens = 6.5e-12
reset
option trtol=1
tran 1u 7.0m 0 2u
wrdata loop_high.txt v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
rusage all
.endc

.end
