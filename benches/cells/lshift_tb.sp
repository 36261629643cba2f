lshift testbench
* ==========================================================================
* lshift_tb.sp: level shifter flip, rail excursion, delay and current
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdda = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/lshift.spice

* The charge tolerance and trtol are tightened so that truncation-error
* control sees the femtocoulomb charges of the latch nodes.
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-18

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------

* A rises at t0 + k*period and falls half a period later. AN moves the other
* way, skew after A. The control block runs four cases of tr and skew.
.param period = {1/55e3}
.param t0     = 2u
.param tr     = 2n
.param skew   = 0

* --------------------------------------------------------------------------
* Supplies and inputs
* --------------------------------------------------------------------------

vsupply vddl  0     {vddl}
vdrive  vdda  0     {vdda}
va      asrc  0     pulse(0 {vdda} {t0} {tr} {tr} {period/2-tr} {period})
van     ansrc 0     pulse({vdda} 0 {t0+skew} {tr} {tr} {period/2-tr} {period})
ra      asrc  a     10e3
ran     ansrc an    10e3
xcwa    a     0     cparasitic c=5e-15
xcwn    an    0     cparasitic c=5e-15

xdut vddl 0 a an y lshift

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* Wire, and a counter clock input sized as the kit's sg13g2_dfrbp_1 clock
* inverter on its own supply, so that VDDL carries the shifter alone.
vcount  vddc  0     {vddl}
xcy     y     0     cparasitic c=10e-15
xmpl    yl    y     vddc vddc sg13_lv_pmos w=1.12e-6 l=0.13e-6 ng=1 m=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06
xmnl    yl    y     0    0    sg13_lv_nmos w=0.74e-6 l=0.13e-6 ng=1 m=1 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xcyl    yl    0     cparasitic c=2e-15

.control
option noinit
save v(a) v(an) v(y) v(xdut.yb) v(xdut.yp) i(vsupply)

let period  = 1/55e3
let t0      = 2u
let supplyl = @vsupply[dc]
let supplya = @vdrive[dc]
let amid    = supplya/2
let ymid    = supplyl/2
set amid = "$&amid"
set ymid = "$&ymid"

* ---- cases: edge time and AN skew ----
* compose reads "3n -3n" as one difference, so the negative skew is set apart.
compose trs   values 2n 2n 2n 50n
compose skews values 0  3n 3n 0
let skews[2] = -3n
let ncase = length(trs)

* Worst figures over the cases start from the opposite extreme. Index 0
* holds the 2 ns cases, index 1 the 50 ns case.
let misses   = 0
let measured = 1
let rise_ns  = vector(2)*0 - 1e3
let fall_ns  = vector(2)*0 - 1e3
let iavg_na  = vector(2)*0
let istat_na = 0
foreach node y yb yp
  let lo_$node = 9
  let hi_$node = -9
end

let c = 0
while c lt ncase
  let trc   = trs[c]
  let skewc = skews[c]
  alterparam tr   = $&trc
  alterparam skew = $&skewc
  reset
  tran 0.5n 60u 0 200n
  let slot = trc gt 10n

  * ---- delay from A to Y, second edges ----
  let y_rise = 1
  let y_fall = 1
  meas tran y_rise trig v(a) val=$amid rise=2 targ v(y) val=$ymid rise=2
  meas tran y_fall trig v(a) val=$amid fall=2 targ v(y) val=$ymid fall=2
  let measured      = measured * (y_rise lt 1e-3) * (y_fall lt 1e-3)
  let rise_ns[slot] = max(rise_ns[slot], y_rise*1e9)
  let fall_ns[slot] = max(fall_ns[slot], y_fall*1e9)

  * ---- VDDL current over two periods and over 4 us of a quiet stretch ----
  let ta  = t0 + period
  let tb  = ta + 2*period
  let tq  = ta + 4u
  let tqe = tq + 4u
  set ta  = "$&ta"
  set tb  = "$&tb"
  set tq  = "$&tq"
  set tqe = "$&tqe"
  let iavg  = 1
  let istat = 1
  meas tran iavg  avg i(vsupply) from=$ta to=$tb
  meas tran istat avg i(vsupply) from=$tq to=$tqe
  let measured      = measured * (iavg lt 1) * (istat lt 1)
  let iavg_na[slot] = max(iavg_na[slot], -iavg*1e9)
  let istat_na      = max(istat_na, -istat*1e9)

  * ---- Y sampled 3 us after each of six A edges ----
  let k = 0
  while k lt 6
    let ts = t0 + k*period/2 + 3u
    set ts = "$&ts"
    let ys = ymid
    meas tran ys find v(y) at=$ts
    if k % 2 eq 0
      if ys lt 0.9*supplyl
        let misses = misses + 1
      end
    else
      if ys gt 0.1*supplyl
        let misses = misses + 1
      end
    end
    let k = k + 1
  end

  * ---- lowest and highest voltage of Y and each internal node ----
  let lo = 9
  let hi = -9
  meas tran lo min v(y)
  meas tran hi max v(y)
  let measured = measured * (lo lt 9) * (hi gt -9)
  let lo_y = min(lo_y, lo)
  let hi_y = max(hi_y, hi)
  foreach node yb yp
    let lo = 9
    let hi = -9
    meas tran lo min v(xdut.$node)
    meas tran hi max v(xdut.$node)
    let measured = measured * (lo lt 9) * (hi gt -9)
    let lo_$node = min(lo_$node, lo)
    let hi_$node = max(hi_$node, hi)
  end
  let c = c + 1
end

* ---- report ----
let excursion = 0
foreach node y yb yp
  let excursion = max(excursion, -lo_$node)
  let excursion = max(excursion, hi_$node - supplyl)
end
let flips       = (misses eq 0) * measured
let lshift_pass = flips * (excursion le 0.1)
let dly_rise_2  = rise_ns[0]
let dly_fall_2  = fall_ns[0]
let dly_rise_50 = rise_ns[1]
let dly_fall_50 = fall_ns[1]
let iddl_2      = iavg_na[0]
let iddl_50     = iavg_na[1]
echo
echo "y_min               = $&lo_y"
echo "y_max               = $&hi_y"
echo "yb_min              = $&lo_yb"
echo "yb_max              = $&hi_yb"
echo "yp_min              = $&lo_yp"
echo "yp_max              = $&hi_yp"
echo "excursion           = $&excursion"
echo "y_rise_dly_ns       = $&dly_rise_2"
echo "y_fall_dly_ns       = $&dly_fall_2"
echo "y_rise_dly_50_ns    = $&dly_rise_50"
echo "y_fall_dly_50_ns    = $&dly_fall_50"
echo "iddl_avg_na         = $&iddl_2"
echo "iddl_avg_50_na      = $&iddl_50"
echo "iddl_static_na      = $&istat_na"
echo "misses              = $&misses"
echo "measured            = $&measured"
echo "flips               = $&flips"
echo "lshift_pass         = $&lshift_pass"
.endc
.end
