grosc loop at one load, codes and stop time by parameter (mid codes and 7.0 ms by default)
* ==========================================================================
* loop_load.sp: the loop bench's run at a single load
* ==========================================================================

* The loop bench runs both loads in one session. This deck runs one, so
* that the corner runs of both loads can go side by side.
.include ../fixture.spice

.param vdd       = 1.0
.param vddl      = 1.2
.param rh        = 50
.param csens     = 5.0e-12
.param co        = 256
.param cm        = 64
.param t_enable  = 10e-6
* stop time: 7.0 ms holds 256 cycles after lock where the period is up to
* 24 us; the kit's cards at ff give 31 us and need about 9.5 ms
.param tstop     = 7.0e-3
.csparam tstop_run = {tstop}

.control
save time v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
set wr_singlescale
set wr_vecnames
option numdgt=15
option trtol=1
tran 1u $&tstop_run 0 2u
wrdata loop_load.txt v(clk) v(bout) v(xdut.b_out) v(xdut.dtap) v(xdut.xcore.dtop) v(vdda) v(vddl) i(vdda) i(vddl)
rusage all
.endc

.end
