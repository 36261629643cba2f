tapbuf testbench
* ==========================================================================
* tapbuf_tb.sp: ring-tap buffer current, delay and edges
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd  = 1.0
.param vddl = 1.2
.temp 27

.include build/netlist/tapbuf.spice
.include build/netlist/dff.spice
.include build/netlist/lshift.spice

* Gear with a tight tolerance keeps the fast output edges resolved.
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supplies and ring-node stand-in
* --------------------------------------------------------------------------

* A ring node swings rail to rail in about 3.5 us (300 nA into 1.1 pF).
vsupply vdd   0    {vdd}
vload   vload 0    {vdd}
vlevel  vddl  0    {vddl}
vsrc    src   0    pulse(0 {vdd} 1u 3.5u 3.5u 5.5u 18u)
rsrc    src   in   10e3

xdut vdd 0 in out outb tapbuf

* --------------------------------------------------------------------------
* Next stages, on their own supplies
* --------------------------------------------------------------------------

* flip-flop clock and a level shifter on OUT, the level shifter on OUTB
xff  vload 0 dload out rnload qload qnload dff
rdl  dload  0     10e3
rrl  rnload vload 10e3
xls  vddl  0 out outb yload lshift
xcy  yload  0     cparasitic c=10e-15
xcw1 out    0     cparasitic c=5e-15
xcw2 outb   0     cparasitic c=5e-15

.control
option noinit
tran 2n 95u

let supply = @vsupply[dc]
let mid    = supply/2
let low    = 0.1*supply
let high   = 0.9*supply
set mid  = "$&mid"
set low  = "$&low"
set high = "$&high"

* ---- supply current over four periods, input charge on one ramp ----
let idd_avg = 1
let qin     = 1
meas tran idd_avg avg i(vsupply) from=19u to=91u
meas tran qin integ i(vsrc) from=37u to=46u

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
  let ts = 7.25u + k*9u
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
let edges_ok    = (out_rise lt 100n) * (out_fall lt 100n) * (outb_rise lt 100n) * (outb_fall lt 100n)
let delays_ok   = (out_rise_dly lt 1e-3) * (out_fall_dly lt 1e-3) * (outb_rise_dly lt 1e-3) * (outb_fall_dly lt 1e-3)
let current_ok  = (idd_avg lt 1) * (qin lt 1)
let tapbuf_pass = edges_ok * delays_ok * current_ok * (misses eq 0)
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
echo "tapbuf_pass      = $&tapbuf_pass"
.endc
.end
