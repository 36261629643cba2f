lshift testbench
* ==========================================================================
* lshift_tb.sp: level shifter delay, current and function
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdda = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/lshift.spice

* Gear with a tight tolerance keeps the latch edges resolved.
.options method=gear reltol=1e-4

.param period = {1/55e3}

* --------------------------------------------------------------------------
* Supplies and VDDA-domain drivers
* --------------------------------------------------------------------------

vsupply vddl  0    {vddl}
vdrive  vdda  0    {vdda}
vsrc    src   0    pulse(0 {vdda} 2u 200n 200n {period/2-200n} {period})
rsrc    src   in   10e3

* inverter pair sized as the tap buffer's output stage
xmp1 an  in  vdda vdda sg13_lv_pmos w=0.3e-6  l=0.13e-6 ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xmn1 an  in  0    0    sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14  ad=5.1e-14  ps=9.8e-07  pd=9.8e-07
xmp2 a   an  vdda vdda sg13_lv_pmos w=0.3e-6  l=0.13e-6 ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xmn2 a   an  0    0    sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14  ad=5.1e-14  ps=9.8e-07  pd=9.8e-07
xcwa a   0   cparasitic c=5e-15
xcwn an  0   cparasitic c=5e-15

xdut vddl 0 a an y lshift

* counter input, pad driver and wire
xcy  y   0   cparasitic c=10e-15

.control
option noinit
tran 1n 150u

let period  = 1/55e3
let supplyl = @vsupply[dc]
let supplya = @vdrive[dc]
let amid    = supplya/2
let ymid    = supplyl/2
set amid = "$&amid"
set ymid = "$&ymid"

* ---- delay from A to Y, third edges ----
let y_rise_dly = 1
let y_fall_dly = 1
meas tran y_rise_dly trig v(a) val=$amid rise=3 targ v(y) val=$ymid rise=3
meas tran y_fall_dly trig v(a) val=$amid fall=3 targ v(y) val=$ymid fall=3

* ---- VDDL current over four periods and in a quiet stretch ----
let t0  = 2u + 3*period
let t1  = t0 + 4*period
let tq0 = t0 + 4u
let tq1 = tq0 + 4u
set t0  = "$&t0"
set t1  = "$&t1"
set tq0 = "$&tq0"
set tq1 = "$&tq1"
let iddl_avg    = 1
let iddl_static = 1
meas tran iddl_avg    avg i(vsupply) from=$t0  to=$t1
meas tran iddl_static avg i(vsupply) from=$tq0 to=$tq1

* ---- Y sampled 3 us after every A edge ----
* A failed measure keeps the preset mid-rail value, so it counts as a miss.
let misses = 0
let k = 0
while k lt 14
  let ta = 2u + 100n + k*period/2 + 3u
  set ta = "$&ta"
  let ysample = supplyl/2
  meas tran ysample find v(y) at=$ta
  if k % 2 eq 0
    if ysample lt 0.9*supplyl
      let misses = misses + 1
    end
  else
    if ysample gt 0.1*supplyl
      let misses = misses + 1
    end
  end
  let k = k + 1
end

* ---- report ----
let measured = (y_rise_dly lt 1e-3) * (y_fall_dly lt 1e-3) * (iddl_avg lt 1) * (iddl_static lt 1)
let lshift_pass    = measured * (misses eq 0)
let y_rise_dly_ns  = y_rise_dly*1e9
let y_fall_dly_ns  = y_fall_dly*1e9
let iddl_avg_na    = -iddl_avg*1e9
let iddl_static_na = -iddl_static*1e9
echo
echo "y_rise_dly_ns  = $&y_rise_dly_ns"
echo "y_fall_dly_ns  = $&y_fall_dly_ns"
echo "iddl_avg_na    = $&iddl_avg_na"
echo "iddl_static_na = $&iddl_static_na"
echo "misses         = $&misses"
echo "lshift_pass    = $&lshift_pass"
.endc
.end
