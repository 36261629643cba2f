dff testbench
* ==========================================================================
* dff_tb.sp: flip-flop capture, race, reset, clock to Q and current
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd  = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/dff.spice
.include build/netlist/lshift.spice

* The charge tolerance and trtol are tightened so that truncation-error
* control sees the femtocoulomb charges of the latch nodes.
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-18

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------

* Rising clock edge k starts at e0 + k*per and crosses mid-rail tr/2 later
* (m_k). D and CK share the edge time tr. In the pattern (sel = 1) D moves
* 3 us ahead of edges 0 to 2; xa after m_3 and m_5; xa before
* m_7 and m_8; on the falling mid-rail crossing after edges 8 and 11; xa
* before and after the falling crossing after edges 9 and 10; on m_13 and
* m_15 themselves. The reset is asserted after edge 16 with CK low and
* released after edge 17 with CK high, then asserted after edge 18 with CK
* high and released with CK low. In the aperture runs (sel = 0) the clock
* runs faster, D starts at level a and moves at m_1 + x.
.param per = {1/55e3}
.param e0  = 8u
.param tr  = 2n
.param trn = 5n
.param xa  = {tr/2 + 5n}
.param sel = 1
.param a   = 0
.param x   = 0

* --------------------------------------------------------------------------
* Supplies and sources
* --------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vlevel  vddl 0 {vddl}

vck  cksrc 0 pulse(0 {vdd} {e0} {tr} {tr} {per/2-tr} {per})
rck  cksrc ck 10e3
* wire and the CLK level shifter's input
xcck ck    0  cparasitic c=20e-15

* Each D edge starts tr/2 ahead of its mid-rail crossing.
vd   dsrc dap pwl(0 0
+  {e0-3u}                      0             {e0-3u+tr}                      {vdd*sel}
+  {e0+1*per-3u}                {vdd*sel}     {e0+1*per-3u+tr}                0
+  {e0+2*per-3u}                0             {e0+2*per-3u+tr}                {vdd*sel}
+  {e0+3*per+xa}                {vdd*sel}     {e0+3*per+xa+tr}                0
+  {e0+5*per+xa}                0             {e0+5*per+xa+tr}                {vdd*sel}
+  {e0+7*per-xa}                {vdd*sel}     {e0+7*per-xa+tr}                0
+  {e0+8*per-xa}                0             {e0+8*per-xa+tr}                {vdd*sel}
+  {e0+8*per+per/2}             {vdd*sel}     {e0+8*per+per/2+tr}             0
+  {e0+9*per+per/2-xa}          0             {e0+9*per+per/2-xa+tr}          {vdd*sel}
+  {e0+10*per+per/2+xa}         {vdd*sel}     {e0+10*per+per/2+xa+tr}         0
+  {e0+11*per+per/2}            0             {e0+11*per+per/2+tr}            {vdd*sel}
+  {e0+13*per}                  {vdd*sel}     {e0+13*per+tr}                  0
+  {e0+15*per}                  0             {e0+15*per+tr}                  {vdd*sel})
vdx  dap  0 pwl(0 {vdd*a*(1-sel)} {e0+per+x} {vdd*a*(1-sel)} {e0+per+x+tr} {vdd*(1-a)*(1-sel)})
rd   dsrc d 10e3
xcd  d    0  cparasitic c=10e-15

* RUN arrives regenerated on the VDDA rail. The aperture runs keep it high.
vrn  rnsrc 0 pwl(0 0
+  {e0-5u}                      0             {e0-5u+trn}                     {vdd}
+  {e0+16*per+per/2+3u}         {vdd}         {e0+16*per+per/2+3u+trn}        {vdd*(1-sel)}
+  {e0+17*per+3u}               {vdd*(1-sel)} {e0+17*per+3u+trn}              {vdd}
+  {e0+18*per+3u}               {vdd}         {e0+18*per+3u+trn}              {vdd*(1-sel)}
+  {e0+18*per+per/2+3u}         {vdd*(1-sel)} {e0+18*per+per/2+3u+trn}        {vdd})
rrn  rnsrc rn 10e3
xcrn rn   0  cparasitic c=10e-15

xdut vdd 0 d ck rn q qn dff

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* Eight Cm gating inputs of 0.5/0.5 um pairs (5.2 fF each, tt) and 20 fF of
* wire on Q; the BOUT level shifter on Q and QN, on its own supply.
xcq  q    0 cparasitic c=62e-15
xcqn qn   0 cparasitic c=5e-15
xls  vddl 0 q qn bout lshift
xcb  bout 0 cparasitic c=10e-15

.control
option noinit
save v(ck) v(d) v(rn) v(q) v(qn) i(vsupply)

* Vectors that outlive a run are made here, before the first analysis: a
* vector first made after a run belongs to that run's plot and is lost at
* the next one.
let per      = 1/55e3
let perap    = 4u
let e0       = 8u
let supply   = @vsupply[dc]
let mid      = supply/2
let low      = 0.1*supply
let high     = 0.9*supply
let results  = vector(16)*0
let measured = 1
let misses   = 0
let checks   = 0
let away     = 0
let r        = 0
let trc      = 0
let half     = 0
let pol      = 0
let lo       = 0
let hi       = 0
let xlo      = 0
let xhi      = 0
let xt       = 0
let it       = 0
let bracket  = 1
let rna      = e0 + 16*per + per/2 + 3u
let rnb      = e0 + 18*per + 3u
compose trs   values 2n 50n
compose kcap  values 0    1    2    3    4    5    6    7    8    9    10   11   12   14
compose wcap  values 1    0    1    1    0    0    1    0    1    0    1    0    1    0
compose stime values 16.11 16.75 16.945 17.11 17.945 18.11 18.30 18.75 18.945 19.11 19.945
compose swant values 1     0     0      0     0      1     0     0     0      1     1
set mid  = "$&mid"
set low  = "$&low"
set high = "$&high"

while r lt 2
  let trc  = trs[r]
  let half = trc/2
  alterparam tr  = $&trc
  alterparam sel = 1
  alterparam per = $&per
  reset
  tran 0.5n 380u 0 200n
  let measured = measured * (time[length(time)-1] ge 380u - 1n)

  * ---- clock to Q, edges 0 (Q rises) and 1 (Q falls) ----
  let m0 = e0 - 1n
  let m1 = e0 + per - 1n
  set m0 = "$&m0"
  set m1 = "$&m1"
  let tqr   = 1
  let tqf   = 1
  let tq10r = 1
  let tq10f = 1
  meas tran tqr   trig v(ck) val=$mid td=$m0 rise=1 targ v(q) val=$mid  td=$m0 rise=1
  meas tran tqf   trig v(ck) val=$mid td=$m1 rise=1 targ v(q) val=$mid  td=$m1 fall=1
  meas tran tq10r trig v(ck) val=$mid td=$m0 rise=1 targ v(q) val=$low  td=$m0 rise=1
  meas tran tq10f trig v(ck) val=$mid td=$m1 rise=1 targ v(q) val=$high td=$m1 fall=1
  let measured = measured * (abs(tqr) lt 1e-6) * (abs(tqf) lt 1e-6) * (abs(tq10r) lt 1e-6) * (abs(tq10f) lt 1e-6)
  let results[8*r]   = tqr
  let results[8*r+1] = tqf
  let results[8*r+2] = tq10r
  let results[8*r+3] = tq10f

  * ---- supply current over edges 0 to 8 ----
  let ta = e0 - 1u
  let tb = ta + 8*per
  set ta = "$&ta"
  set tb = "$&tb"
  let idd = 1
  meas tran idd avg i(vsupply) from=$ta to=$tb
  let measured = measured * (idd lt 1)
  let results[8*r+4] = -idd

  * ---- captured values ----
  * Q and QN are sampled 2 us after each checked rising edge and 1 us before
  * the next one, and at eleven instants around the resets. A failed measure
  * keeps its mid-rail preset and so counts as a miss. Edges 13 and 15
  * sample D on its edge and are not checked.
  let k = 0
  while k lt length(kcap)
    let tsa = e0 + kcap[k]*per + 2u
    let tsb = e0 + kcap[k]*per + per - 1u
    foreach ts $&tsa $&tsb
      let qs  = mid
      let qns = mid
      meas tran qs  find v(q)  at=$ts
      meas tran qns find v(qn) at=$ts
      let checks = checks + 1
      if wcap[k] eq 1
        if (qs lt high) or (qns gt low)
          let misses = misses + 1
        end
      else
        if (qs gt low) or (qns lt high)
          let misses = misses + 1
        end
      end
    end
    let k = k + 1
  end
  let k = 0
  while k lt length(stime)
    let ts = e0 + stime[k]*per
    set ts = "$&ts"
    let qs  = mid
    let qns = mid
    meas tran qs  find v(q)  at=$ts
    meas tran qns find v(qn) at=$ts
    let checks = checks + 1
    if swant[k] eq 1
      if (qs lt high) or (qns gt low)
        let misses = misses + 1
      end
    else
      if (qs gt low) or (qns lt high)
        let misses = misses + 1
      end
    end
    let k = k + 1
  end

  * ---- Q changes away from a rising clock edge ----
  * A change may fall from the start of a rising CK edge to tr + 100 ns
  * after it, and within 200 ns after the reset is asserted.
  let n = 1
  let more = 1
  while more
    let tc = -1
    meas tran tc when v(q)=$mid cross=$&n
    if tc lt 0
      let more = 0
    else
      let kk    = floor((tc - e0)/per)
      let since = tc - e0 - kk*per
      let ok    = (kk ge 0) * (since le trc + 100n)
      let ok    = ok + (tc ge rna) * (tc le rna + 200n) + (tc ge rnb) * (tc le rnb + 200n)
      if ok eq 0
        let away = away + 1
        echo "q change away from a rising edge at $&tc s"
      end
      let n = n + 1
    end
  end
  let results[8*r+5] = n - 1

  * ---- aperture: D edge of either sense near m_1, found by bisection ----
  * The first two runs check the bracket: captured at lo, missed at hi.
  * Offsets are read back at the pins, from the CK to the D mid crossing.
  alterparam sel = 0
  alterparam per = $&perap
  let pol = 0
  while pol lt 2
    alterparam a = $&pol
    let lo = -trc - 10n
    let hi = trc + 10n
    let it = 0
    while it lt 12
      if it eq 0
        let xt = lo
      else
        if it eq 1
          let xt = hi
        else
          let xt = (lo + hi)/2
        end
      end
      alterparam x = $&xt
      reset
      tran 0.5n 15u 0 200n
      let measured = measured * (time[length(time)-1] ge 15u - 1n)
      let ts  = e0 + perap + half + 2u
      let tk0 = e0 + perap - 1n
      set ts  = "$&ts"
      set tk0 = "$&tk0"
      let qs  = mid
      let tck = -1
      let tdx = -1
      meas tran qs  find v(q) at=$ts
      meas tran tck when v(ck)=$mid rise=1 td=$tk0
      meas tran tdx when v(d)=$mid cross=1
      let measured = measured * (qs ne mid) * (tck gt 0) * (tdx gt 0)
      let took = (pol eq 0) * (qs gt mid) + (pol eq 1) * (qs lt mid)
      if it eq 0
        let bracket = bracket * took
      else
        if it eq 1
          let bracket = bracket * (1 - took)
        else
          if took
            let lo  = xt
            let xlo = tdx - tck
          else
            let hi  = xt
            let xhi = tdx - tck
          end
        end
      end
      let it = it + 1
    end
    let results[8*r+6+pol] = (xlo + xhi)/2
    let pol = pol + 1
  end
  let r = r + 1
end

* ---- report ----
* The race margin runs from the last D edge offset that still reaches Q to
* Q leaving its rail for an edge of the same sense captured well ahead,
* worst of both senses and both edge times. Both count from the mid-rail
* crossing of CK at the pin.
let margin = 1
let r = 0
while r lt 2
  let margin = min(margin, results[8*r+2] - results[8*r+6])
  let margin = min(margin, results[8*r+3] - results[8*r+7])
  let r = r + 1
end
let tcq_rise_ns     = results[0]*1e9
let tcq_fall_ns     = results[1]*1e9
let tcq_rise_50_ns  = results[8]*1e9
let tcq_fall_50_ns  = results[9]*1e9
let hold_rise_ns    = results[6]*1e9
let hold_fall_ns    = results[7]*1e9
let hold_rise_50_ns = results[14]*1e9
let hold_fall_50_ns = results[15]*1e9
let idd_na          = results[4]*1e9
let idd_50_na       = results[12]*1e9
let q_changes       = results[5] + results[13]
let race_margin_ns  = margin*1e9
let measured        = measured * bracket
let dff_pass = measured * (misses eq 0) * (away eq 0) * (margin gt 0) * (tcq_rise_50_ns lt 1000) * (tcq_fall_50_ns lt 1000)
echo
echo "tcq_rise_ns         = $&tcq_rise_ns"
echo "tcq_fall_ns         = $&tcq_fall_ns"
echo "tcq_rise_50_ns      = $&tcq_rise_50_ns"
echo "tcq_fall_50_ns      = $&tcq_fall_50_ns"
echo "hold_rise_ns        = $&hold_rise_ns"
echo "hold_fall_ns        = $&hold_fall_ns"
echo "hold_rise_50_ns     = $&hold_rise_50_ns"
echo "hold_fall_50_ns     = $&hold_fall_50_ns"
echo "race_margin_ns      = $&race_margin_ns"
echo "idd_na              = $&idd_na"
echo "idd_50_na           = $&idd_50_na"
echo "q_changes           = $&q_changes"
echo "q_changes_away      = $&away"
echo "checks              = $&checks"
echo "misses              = $&misses"
echo "measured            = $&measured"
echo "dff_pass            = $&dff_pass"
.endc
.end
