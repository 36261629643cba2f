tapbuf testbench
* ==========================================================================
* tapbuf_tb.sp: ring-tap buffer current, delay and edges
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd  = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/tapbuf.spice

* Gear with a tight tolerance keeps the fast output edges resolved.
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------

* RUN releases the buffer once the lines have settled for two of their
* time constants, and the input starts 50 us later. A ring node swings
* rail to rail in about 3.5 us (300 nA into 1.1 pF), and a ring period is
* about 22 us.
.param trun = 100u
.param tin  = 150u
.param tr   = 3.5u
.param per  = 22u
.csparam tin = {tin}
.csparam per = {per}

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------

* The buffer, the bias and the loads each run from their own source, so
* that the current below is the buffer's alone.
vsupply vdd   0 {vdd}
vbias   vbias 0 {vdd}
vload   vload 0 {vdd}

* --------------------------------------------------------------------------
* Bias lines, as a ring sees them
* --------------------------------------------------------------------------

* NMOS diode: the ring's starver stack, fed by the tag's 300 nA
vref  vref  0     1.2
iref  vref  ibias 300n
rref  ibias 0     1g
xmd1  ibias ibias nd1 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd2  nd1   ibias nd2 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd3  nd2   ibias nd3 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd4  nd3   ibias nd4 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd5  nd4   ibias nd5 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd6  nd5   ibias nd6 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd7  nd6   ibias nd7 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd8  nd7   ibias nd8 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd9  nd8   ibias nd9 0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
xmd10 nd9   ibias 0   0 sg13_lv_nmos w=3.8e-6 l=10e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06

* PMOS branch: a third of the NMOS stack into a PMOS diode, 100 nA
xmm1  pdiode ibias nm1 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm2  nm1    ibias nm2 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm3  nm2    ibias nm3 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm4  nm3    ibias nm4 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm5  nm4    ibias nm5 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm6  nm5    ibias nm6 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm7  nm6    ibias nm7 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm8  nm7    ibias nm8 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm9  nm8    ibias nm9 0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmm10 nm9    ibias 0   0 sg13_lv_nmos w=1.27e-6 l=10e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-06 pd=3.22e-06
xmq1  pq1    pdiode vbias vbias sg13_lv_pmos w=2e-6 l=10e-6 ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmq2  pdiode pdiode pq1   vbias sg13_lv_pmos w=2e-6 l=10e-6 ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* each line through its 1 MOhm, loaded by one ring's starver gates
xrnb ibias  nb 0 rhigh w=0.5e-6 l=312e-6 m=1 b=0
xrpb pdiode pb 0 rhigh w=0.5e-6 l=312e-6 m=1 b=0
xcnb nb 0     cap_cmim w=123.8e-6 l=123.8e-6 m=1           $ about 23 pF
xcpb pb vbias cap_cmim w=70.7e-6  l=70.7e-6  m=1           $ about 7.5 pF

* RUN from a logic source through 10 kOhm; the ring's reset holds node 4
* low until then.
vrun  run_src  0 pwl(0 0 {trun} 0 {trun + 10n} {vdd})
vrunb runb_src 0 pwl(0 {vdd} {trun} {vdd} {trun + 10n} 0)
rrun  run_src  run  10e3
rrunb runb_src runb 10e3

* --------------------------------------------------------------------------
* Ring-node stand-in and the buffer
* --------------------------------------------------------------------------

vsrc src 0  pulse(0 {vdd} {tin} {tr} {tr} {per/2 - tr} {per})
rsrc src in 10e3

xdut vdd 0 in out outb nb pb run runb tapbuf

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* OUT drives the flip-flop's clock inverter and one level-shifter pull-down,
* OUTB the other pull-down, each with 10 fF of route. The devices are those
* of the present dff and lshift inputs.
xckp ckn out  vload vload sg13_lv_pmos w=0.15e-6 l=0.13e-6 ng=1 m=1
+ as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07
xckn ckn out  0     0     sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1
+ as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07
xla  yb  out  0     0     sg13_lv_nmos w=0.3e-6  l=0.13e-6 ng=1 m=1
+ as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xlan yp  outb 0     0     sg13_lv_nmos w=0.3e-6  l=0.13e-6 ng=1 m=1
+ as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
rlyb vload yb   1e6
rlyp vload yp   1e6
xcck ckn  0 cparasitic c=2e-15
xcwo out  0 cparasitic c=10e-15
xcwb outb 0 cparasitic c=10e-15

.control
option noinit
save time v(in) v(out) v(outb) v(run) i(vsupply) i(vsrc)
tran 2n 265u 0 200n

let supply = @vsupply[dc]
let mid    = supply/2
let low    = 0.1*supply
let high   = 0.9*supply
set mid  = "$&mid"
set low  = "$&low"
set high = "$&high"

* ---- RUN high at the input's first edge ----
let run_at_in = 0
meas tran run_at_in find v(run) at=$&tin

* ---- supply current over four periods, input charge on one ramp ----
let t0 = tin + per
let t1 = tin + 5*per
let q0 = tin + 2*per - 1u
let q1 = tin + 2*per + 7u
set t0 = "$&t0"
set t1 = "$&t1"
set q0 = "$&q0"
set q1 = "$&q1"
let idd_avg = 1
let qin     = 1
meas tran idd_avg avg i(vsupply) from=$t0 to=$t1
meas tran qin integ i(vsrc) from=$q0 to=$q1

* ---- delay from the input mid crossing, third edges ----
let out_rise_dly  = 1
let out_fall_dly  = 1
let outb_rise_dly = 1
let outb_fall_dly = 1
meas tran out_rise_dly  trig v(in) val=$mid rise=3 targ v(out)  val=$mid rise=3
meas tran out_fall_dly  trig v(in) val=$mid fall=3 targ v(out)  val=$mid fall=3
meas tran outb_fall_dly trig v(in) val=$mid rise=3 targ v(outb) val=$mid fall=3
meas tran outb_rise_dly trig v(in) val=$mid fall=3 targ v(outb) val=$mid rise=3

* ---- edge times, 10 to 90 percent ----
let out_rise  = 1
let out_fall  = 1
let outb_rise = 1
let outb_fall = 1
meas tran out_rise  trig v(out)  val=$low  rise=3 targ v(out)  val=$high rise=3
meas tran out_fall  trig v(out)  val=$high fall=3 targ v(out)  val=$low  fall=3
meas tran outb_rise trig v(outb) val=$low  rise=3 targ v(outb) val=$high rise=3
meas tran outb_fall trig v(outb) val=$high fall=3 targ v(outb) val=$low  fall=3

* ---- levels in the middle of every plateau ----
* A failed measure keeps its preset mid-rail value and so counts as a miss.
let misses = 0
let k = 0
while k lt 10
  let ts = tin + 7.25u + k*per/2
  set ts = "$&ts"
  let os  = mid
  let obs = mid
  meas tran os  find v(out)  at=$ts
  meas tran obs find v(outb) at=$ts
  if k % 2 eq 0
    if (os lt 0.9*supply) or (obs gt 0.1*supply)
      let misses = misses + 1
    end
  else
    if (os gt 0.1*supply) or (obs lt 0.9*supply)
      let misses = misses + 1
    end
  end
  let k = k + 1
end

* ---- report ----
* Each delay must lie between 0 and 1 us: a negative figure means the
* buffer switches before the node reaches mid-rail, and a figure outside
* the window means a measure took an edge of another cycle. A failed
* measure keeps its preset of 1 s and fails as well.
let run_ok      = run_at_in gt 0.9*supply
let edges_ok    = (out_rise gt 0) * (out_rise lt 100n) * (out_fall gt 0) * (out_fall lt 100n)
let edges_ok    = edges_ok * (outb_rise gt 0) * (outb_rise lt 100n) * (outb_fall gt 0) * (outb_fall lt 100n)
let delays_ok   = (out_rise_dly gt 0) * (out_rise_dly lt 1u) * (out_fall_dly gt 0) * (out_fall_dly lt 1u)
let delays_ok   = delays_ok * (outb_rise_dly gt 0) * (outb_rise_dly lt 1u) * (outb_fall_dly gt 0) * (outb_fall_dly lt 1u)
let current_ok  = (idd_avg lt 0) * (idd_avg gt -30n) * (qin lt 0)
let tapbuf_pass = run_ok * edges_ok * delays_ok * current_ok * (misses eq 0)
let idd_avg_na       = -idd_avg*1e9
let cin_ff           = -qin/supply*1e15
let out_rise_dly_ns  = out_rise_dly*1e9
let out_fall_dly_ns  = out_fall_dly*1e9
let outb_rise_dly_ns = outb_rise_dly*1e9
let outb_fall_dly_ns = outb_fall_dly*1e9
let out_rise_ns      = out_rise*1e9
let out_fall_ns      = out_fall*1e9
let outb_rise_ns     = outb_rise*1e9
let outb_fall_ns     = outb_fall*1e9
echo
echo "idd_avg_na       = $&idd_avg_na"
echo "cin_ff           = $&cin_ff"
echo "out_rise_dly_ns  = $&out_rise_dly_ns"
echo "out_fall_dly_ns  = $&out_fall_dly_ns"
echo "outb_rise_dly_ns = $&outb_rise_dly_ns"
echo "outb_fall_dly_ns = $&outb_fall_dly_ns"
echo "out_rise_ns      = $&out_rise_ns"
echo "out_fall_ns      = $&out_fall_ns"
echo "outb_rise_ns     = $&outb_rise_ns"
echo "outb_fall_ns     = $&outb_fall_ns"
echo "misses           = $&misses"
echo "run_ok           = $&run_ok"
echo "edges_ok         = $&edges_ok"
echo "delays_ok        = $&delays_ok"
echo "current_ok       = $&current_ok"
echo "tapbuf_pass      = $&tapbuf_pass"
.endc
.end
