dff testbench
* ==========================================================================
* dff_tb.sp: flip-flop capture, reset, clock to Q and current
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd  = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/dff.spice
.include build/netlist/lshift.spice

* Trapezoidal steps of 0.8 ns flipped the latches wrongly on 2 ns clock
* edges. Gear with a tight tolerance resolves them.
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------

* Clock edge k starts at e0 + k*per. D moves 3 us ahead of edges 0 to 11
* and captures 1 0 1 1 0 0 1 1 1 1 0 1, with edge 7 held off by a reset and
* a second reset between edges 8 and 9. D then moves just before the falling
* clock edge after 11, with the one after 12, and 100 ns after rising edge
* 14. None of these may reach Q before the next rising edge.
.param per = {1/55e3}
.param e0  = 8u
.param tr  = 200n

* --------------------------------------------------------------------------
* Supplies and sources
* --------------------------------------------------------------------------

vsupply vdd  0    {vdd}
vlevel  vddl 0    {vddl}

vck  cksrc 0 pulse(0 {vdd} {e0} {tr} {tr} {per/2-tr} {per})
rck  cksrc ck 10e3

vd   dsrc  0 pwl(0 0
+  {e0-3u}                 0      {e0-3u+tr}                 {vdd}
+  {e0+1*per-3u}           {vdd}  {e0+1*per-3u+tr}           0
+  {e0+2*per-3u}           0      {e0+2*per-3u+tr}           {vdd}
+  {e0+4*per-3u}           {vdd}  {e0+4*per-3u+tr}           0
+  {e0+6*per-3u}           0      {e0+6*per-3u+tr}           {vdd}
+  {e0+10*per-3u}          {vdd}  {e0+10*per-3u+tr}          0
+  {e0+11*per-3u}          0      {e0+11*per-3u+tr}          {vdd}
+  {e0+11*per+per/2-250n}  {vdd}  {e0+11*per+per/2-250n+tr}  0
+  {e0+12*per+per/2}       0      {e0+12*per+per/2+tr}       {vdd}
+  {e0+14*per+100n}        {vdd}  {e0+14*per+100n+tr}        0)
rd   dsrc  d  10e3

* EN arrives on the VDDL rail.
vrn  rnsrc 0 pwl(0 0
+  4u                      0       {4u+tr}                    {vddl}
+  {e0+6*per+4u}           {vddl}  {e0+6*per+4u+tr}           0
+  {e0+7*per+5u}           0       {e0+7*per+5u+tr}           {vddl}
+  {e0+8*per+per/2+2u}     {vddl}  {e0+8*per+per/2+2u+tr}     0
+  {e0+8*per+per/2+4u}     0       {e0+8*per+per/2+4u+tr}     {vddl})
rrn  rnsrc rn 10e3

xdut vdd 0 d ck rn q qn dff

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* seven Cm gating inputs, the fixed-part driver and wire on Q
xcq  q    0 cparasitic c=30e-15
xcqn qn   0 cparasitic c=5e-15
xls  vddl 0 q qn bout lshift
xcb  bout 0 cparasitic c=10e-15

.control
option noinit
let per    = 1/55e3
let e0     = 8u
let supply = @vsupply[dc]
let mid    = supply/2
let ta     = e0 + 2*per
let tb     = e0 + 4*per
let t1     = e0 + 6*per
set mid = "$&mid"
set ta  = "$&ta"
set tb  = "$&tb"
set t0  = "$&e0"
set t1  = "$&t1"

* ---- 2 ns edges, as the tap buffers give ----
alterparam tr = 2n
reset
tran 1n 120u
let tcq_rise  = 1
let tcq_fall  = 1
let idd_sharp = 1
meas tran tcq_rise  trig v(ck) val=$mid td=$ta rise=1 targ v(q) val=$mid td=$ta rise=1
meas tran tcq_fall  trig v(ck) val=$mid td=$tb rise=1 targ v(q) val=$mid td=$tb fall=1
meas tran idd_sharp avg i(vsupply) from=$t0 to=$t1
let tcq_rise_ns  = tcq_rise*1e9
let tcq_fall_ns  = tcq_fall*1e9
let idd_sharp_na = -idd_sharp*1e9
let sharp_ok     = (tcq_rise lt 1e-3) * (tcq_fall lt 1e-3) * (idd_sharp lt 1)
set tcq_rise_ns  = "$&tcq_rise_ns"
set tcq_fall_ns  = "$&tcq_fall_ns"
set idd_sharp_na = "$&idd_sharp_na"
set sharp_ok     = "$&sharp_ok"

* ---- 200 ns edges through 10 k ----
alterparam tr = 200n
reset
tran 1n 290u
let tcq_slow_rise = 1
let tcq_slow_fall = 1
let idd_avg       = 1
meas tran tcq_slow_rise trig v(ck) val=$mid td=$ta rise=1 targ v(q) val=$mid td=$ta rise=1
meas tran tcq_slow_fall trig v(ck) val=$mid td=$tb rise=1 targ v(q) val=$mid td=$tb fall=1
meas tran idd_avg avg i(vsupply) from=$t0 to=$t1

* ---- captured values and resets ----
* Samples 2 us after each edge, inside each reset and 2 us after the falling
* edges where D moved. A failed measure keeps its preset mid-rail value and
* so counts as a miss.
compose edges values 0  1  2  3  4  5  6  7  8  9  10 11 12 13 14 15 6  7  8      11     12
compose times values 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 2u 6u 8u 12.59u 11.09u 11.09u
compose wants values 1  0  1  1  0  0  1  0  1  1  0  1  0  1  1  0  0  0  0      1      0
let misses = 0
let k = 0
while k lt length(times)
  let ts = e0 + edges[k]*per + times[k]
  set ts = "$&ts"
  let qs  = mid
  let qns = mid
  meas tran qs  find v(q)  at=$ts
  meas tran qns find v(qn) at=$ts
  if wants[k] eq 1
    if (qs lt 0.9*supply) or (qns gt 0.1*supply)
      let misses = misses + 1
    end
  else
    if (qs gt 0.1*supply) or (qns lt 0.9*supply)
      let misses = misses + 1
    end
  end
  let k = k + 1
end

* ---- report ----
let measured         = (tcq_slow_rise lt 1e-3) * (tcq_slow_fall lt 1e-3) * (idd_avg lt 1)
let dff_pass         = measured * $sharp_ok * (misses eq 0)
let tcq_slow_rise_ns = tcq_slow_rise*1e9
let tcq_slow_fall_ns = tcq_slow_fall*1e9
let idd_avg_na       = -idd_avg*1e9
echo
echo "tcq_rise_ns      = $tcq_rise_ns"
echo "tcq_fall_ns      = $tcq_fall_ns"
echo "tcq_slow_rise_ns = $&tcq_slow_rise_ns"
echo "tcq_slow_fall_ns = $&tcq_slow_fall_ns"
echo "idd_sharp_na     = $idd_sharp_na"
echo "idd_avg_na       = $&idd_avg_na"
echo "misses           = $&misses"
echo "dff_pass         = $&dff_pass"
.endc
.end
