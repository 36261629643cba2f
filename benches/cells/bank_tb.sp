bank testbench
* ==========================================================================
* bank_tb.sp: Co and Cm banks on the DCO's loaded node
* ==========================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.param vdd  = 1.1
.param vddl = 1.2
.temp 70

.include build/netlist/cobank.spice
.include build/netlist/cmbank.spice
.include build/netlist/stage_load.spice
.include build/netlist/stage.spice

.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Timing and codes
* --------------------------------------------------------------------------

* The loaded stage's input (ring node 5) rises at tin + k*per, so node 1
* falls from about 1.5 us, reaches its rail by 9.5 us at the heaviest load,
* and turns around at about 14 us. b_out moves at tb + k*per, late in the
* low rest, as the DCO's tap edge moves it. The turnaround does not follow
* the load as it does in the ring, so the period holds the heaviest case.
.param per  = 24u
.param tin  = 1u
.param tr   = 3.5u
.param tb   = 12u
.csparam per = {per}
.csparam tb  = {tb}
.param co   = 0
.param cm   = 0
.param cal  = 3.53p
.param hold = 0
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

* b_out in cycles 0 to 11, low before them as the flip-flop's reset leaves it
.param b0 = 1  b1 = 1  b2 = 0  b3 = 0  b4  = 1  b5  = 0
.param b6 = 0  b7 = 0  b8 = 0  b9 = 0  b10 = 1  b11 = 0

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vlevel  vddl 0 {vddl}

* IBIAS into a unit starver diode, and the PMOS branch at a third, as the bias cell
ibias   vddl nb 300n
xmnd nb nb 0   0   sg13_lv_nmos w=3.8e-6  l=100e-6 ng=1 m=1 as=1.292e-12 ad=1.292e-12 ps=8.28e-6 pd=8.28e-6
xmnp pb nb 0   0   sg13_lv_nmos w=1.27e-6 l=100e-6 ng=1 m=1 as=4.318e-13 ad=4.318e-13 ps=3.22e-6 pd=3.22e-6
xmpd pb pb vdd vdd sg13_lv_pmos w=2e-6    l=20e-6  ng=1 m=1 as=6.8e-13   ad=6.8e-13   ps=4.68e-6 pd=4.68e-6

* --------------------------------------------------------------------------
* DCO node 1
* --------------------------------------------------------------------------

* Ring node 5 swings in about 3.5 us; the loaded stage drives node 1. With
* hold at 0 the deck starts as the ring's reset leaves it, node 1 high; with
* hold at 1 node 5 stays high through the first period, so node 1 starts at
* its low rail and the off plates at VSS, as they sit in steady running.
vin   insrc 0 pulse(0 {vdd} {tin} {tr} {tr} {per/2-tr} {per})
vhold n5src insrc pwl(0 {hold*vdd} {tin} {hold*vdd} {tin+tr} 0)
rin   n5src n5 10e3
xload vdd 0 n5 top nb pb stage_load

* next stage and its dummy, reset device off, wires of ring and core
xnext vdd 0 top n2 nb pb stage
xc2  n2  0   cap_cmim w=25.767e-6 l=25.767e-6 m=1
ven  ensrc 0 {vddl}
ren  ensrc en 10e3
xmr  top en vdd vdd sg13_lv_pmos w=0.5e-6 l=1e-6 ng=1 m=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xw1  top 0   cparasitic c=20f
xwdt top 0   cparasitic c=30f

* Zero-volt sources carry each bank's current, and a copy of it charges a
* 1 pF integrator. The integrator is solved with the bank's own steps and
* method, so its voltage holds the bank's charge without the rounding of a
* current integrated afterwards (1 V a pC).
vmco top topco 0
vmcm top topcm 0
fco  0 qco vmco 1
fcm  0 qcm vmcm 1
cqco qco 0 1p
cqcm qcm 0 1p
rqco qco 0 1e15
rqcm qcm 0 1e15

* --------------------------------------------------------------------------
* Banks
* --------------------------------------------------------------------------

xco vdd 0 topco co8 co7 co6 co5 co4 co3 co2 co1 co0 cobank
xcm vdd 0 topcm bout cm6 cm5 cm4 cm3 cm2 cm1 cm0 cmbank

vco8 co8s 0 {vddl*bit(co,8)}
vco7 co7s 0 {vddl*bit(co,7)}
vco6 co6s 0 {vddl*bit(co,6)}
vco5 co5s 0 {vddl*bit(co,5)}
vco4 co4s 0 {vddl*bit(co,4)}
vco3 co3s 0 {vddl*bit(co,3)}
vco2 co2s 0 {vddl*bit(co,2)}
vco1 co1s 0 {vddl*bit(co,1)}
vco0 co0s 0 {vddl*bit(co,0)}
rco8 co8s co8 10e3
rco7 co7s co7 10e3
rco6 co6s co6 10e3
rco5 co5s co5 10e3
rco4 co4s co4 10e3
rco3 co3s co3 10e3
rco2 co2s co2 10e3
rco1 co1s co1 10e3
rco0 co0s co0 10e3

vcm6 cm6s 0 {vddl*bit(cm,6)}
vcm5 cm5s 0 {vddl*bit(cm,5)}
vcm4 cm4s 0 {vddl*bit(cm,4)}
vcm3 cm3s 0 {vddl*bit(cm,3)}
vcm2 cm2s 0 {vddl*bit(cm,2)}
vcm1 cm1s 0 {vddl*bit(cm,1)}
vcm0 cm0s 0 {vddl*bit(cm,0)}
rcm6 cm6s cm6 10e3
rcm5 cm5s cm5 10e3
rcm4 cm4s cm4 10e3
rcm3 cm3s cm3 10e3
rcm2 cm2s cm2 10e3
rcm1 cm1s cm1 10e3
rcm0 cm0s cm0 10e3

* --------------------------------------------------------------------------
* b_out
* --------------------------------------------------------------------------

* The flip-flop's output inverter, driven with 2 ns edges, and the b_out wire
vbo bsrc 0 pwl(0 {vdd}
+  {tb+0*per}  {vdd}          {tb+0*per+2n}  {vdd*(1-b0)}
+  {tb+1*per}  {vdd*(1-b0)}   {tb+1*per+2n}  {vdd*(1-b1)}
+  {tb+2*per}  {vdd*(1-b1)}   {tb+2*per+2n}  {vdd*(1-b2)}
+  {tb+3*per}  {vdd*(1-b2)}   {tb+3*per+2n}  {vdd*(1-b3)}
+  {tb+4*per}  {vdd*(1-b3)}   {tb+4*per+2n}  {vdd*(1-b4)}
+  {tb+5*per}  {vdd*(1-b4)}   {tb+5*per+2n}  {vdd*(1-b5)}
+  {tb+6*per}  {vdd*(1-b5)}   {tb+6*per+2n}  {vdd*(1-b6)}
+  {tb+7*per}  {vdd*(1-b6)}   {tb+7*per+2n}  {vdd*(1-b7)}
+  {tb+8*per}  {vdd*(1-b7)}   {tb+8*per+2n}  {vdd*(1-b8)}
+  {tb+9*per}  {vdd*(1-b8)}   {tb+9*per+2n}  {vdd*(1-b9)}
+  {tb+10*per} {vdd*(1-b9)}   {tb+10*per+2n} {vdd*(1-b10)}
+  {tb+11*per} {vdd*(1-b10)}  {tb+11*per+2n} {vdd*(1-b11)})
rbo  bsrc bin 10e3
xmpq bout bin vdd vdd sg13_lv_pmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xmnq bout bin 0   0   sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xwbo bout 0 cparasitic c=20f

* --------------------------------------------------------------------------
* Measurement check
* --------------------------------------------------------------------------

* A linear capacitor on its own RC-driven node, timed like node 1, goes
* through the same charge measure and must come back as its value.
vref refsrc 0 pulse(0 {vdd} {tin+13u} 6u 6u {per/2-6u} {per})
rref refsrc ref 10e3
vmref ref refc 0
cref  refc 0 {cal}
fref  0 qref vmref 1
cqref qref 0 1p
rqref qref 0 1e15

* --------------------------------------------------------------------------
* Off plates at the start
* --------------------------------------------------------------------------

* An off plate has no DC path but leakage, femtoamperes at ss and 0 C, below
* the solver's current tolerance, so the operating point would leave it at
* any voltage. The plates start at VSS, as a long reset with node 1 high
* leaves them (hold at 0) or as they sit in steady running (hold at 1).
.ic v(xco.b0)=0 v(xco.b1)=0 v(xco.b2)=0 v(xco.b3)=0 v(xco.b4)=0 v(xco.b5)=0 v(xco.b6)=0 v(xco.b7)=0 v(xco.b8)=0
.ic v(xco.s0)=0 v(xco.s1)=0 v(xco.s2)=0 v(xco.s3)=0
.ic v(xcm.bf)=0 v(xcm.b0)=0 v(xcm.b1)=0 v(xcm.b2)=0 v(xcm.b3)=0 v(xcm.b4)=0 v(xcm.b5)=0 v(xcm.b6)=0
.ic v(xcm.s0)=0 v(xcm.s1)=0 v(xcm.s2)=0 v(xcm.s3)=0

* --------------------------------------------------------------------------
* Switches alone, at the cells' sizes
* --------------------------------------------------------------------------

* off at VDD across a code switch, a stack of two and the b_out switch
vlk1 lk1 0 {vdd}
vlk2 lk2 0 {vdd}
vlk3 lk3 0 {vdd}
xlk1  lk1 0 0   0 sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xlk2a lk2 0 lks 0 sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xlk2b lks 0 0   0 sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xlk3  lk3 0 0   0 sg13_lv_nmos w=0.7e-6  l=0.13e-6 ng=1 m=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-6 pd=2.08e-6

* on at 10 mV, code switches from VDDL and the b_out switch from VDD
vro1 ro1 0 10m
vro2 ro2 0 10m
vro3 ro3 0 10m
xro1  ro1 vddl 0   0 sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xro2a ro2 vddl ros 0 sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xro2b ros vddl 0   0 sg13_lv_nmos w=0.15e-6 l=0.13e-6 ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-7 pd=9.8e-7
xro3  ro3 vdd  0   0 sg13_lv_nmos w=0.7e-6  l=0.13e-6 ng=1 m=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-6 pd=2.08e-6

.control
option noinit

* ---- switches alone ----
op
let leak_code  = -i(vlk1)*1e12
let leak_stack = -i(vlk2)*1e12
let leak_bout  = -i(vlk3)*1e12
let on_code    = -10m/i(vro1)/1e3
let on_stack   = -10m/i(vro2)/1e3
let on_bout    = -10m/i(vro3)/1e3
set leak_code  = "$&leak_code"
set leak_stack = "$&leak_stack"
set leak_bout  = "$&leak_bout"
set on_code    = "$&on_code"
set on_stack   = "$&on_stack"
set on_bout    = "$&on_bout"
setplot const
let supply   = @vsupply[dc]
let sentinel = 1e30
let low      = 0.1*supply
let high     = 0.9*supply
set low  = "$&low"
set high = "$&high"

* ---- the worst-value picks below, on known values in both orders ----
let picks_ok = 1
foreach order 0 1
  let probe = vector(3)
  let probe[1] = -0.5
  let probe[2*$order] = 0.3
  let probe[2 - 2*$order] = 0.2
  let big  = 0
  let most = -1
  let least = 1
  let k = 0
  while k lt 3
    let big   = (abs(probe[k]) gt abs(big)) ? probe[k] : big
    let most  = (probe[k] gt most) ? probe[k] : most
    let least = (probe[k] lt least) ? probe[k] : least
    let k = k + 1
  end
  let picks_ok = picks_ok*(big eq -0.5)*(most eq 0.3)*(least eq -0.5)
end

* Run 0 starts from the reset at code 0, runs 1 to 3 from the low rail at
* codes 0, mid and top, runs 4 to 11 have bit k of each bank alone. The
* check capacitor changes between runs by steps as small as those sought.
compose run_co   values 0     0      256   511    1      2     4      8     16     32    64     128
compose run_cm   values 0     0      64    127    1      2     4      8     16     32    0      0
compose run_hold values 0     1      1     1      1      1     1      1     1      1     1      1
compose run_cyc  values 12    12     12    12     4      4     4      4     4      4     4      4
compose cal_val  values 3.53p 3.534p 3.53p 3.536p 3.53p 3.538p 3.53p 3.546p 3.53p 3.562p 3.53p 3.658p
let runs = length(run_co)

* ---- result tables ----
let c_co_high  = vector(runs)*0
let c_co_low   = vector(runs)*0
let c_cm_high  = vector(runs)*0
let c_cm_low   = vector(runs)*0
let c_co_edge  = vector(runs)*0
let c_cm_edge  = vector(runs)*0
let cal_error  = vector(runs)*0
let taken      = vector(runs)*0
let step_up    = vector(4)*0
let step_down  = vector(4)*0
let first_step = vector(4)*0
let rail       = vector(4)*0
let turn_rise  = vector(4)*0
let turn_fall  = vector(4)*0
let bf_low     = vector(4)*0
let bf_high    = vector(4)*0
let bf_settle  = vector(4)*0
let bf_ramp    = vector(4)*0
let cm_own     = vector(4)*0
let own_step   = vector(4)*0
let plate_low  = vector(2)*0 + 1
let plate_high = vector(2)*0 - 1
let reset_low  = 1

let r = 0
while r lt runs
  let code_o = run_co[r]
  let code_m = run_cm[r]
  let hold   = run_hold[r]
  let calv   = cal_val[r]
  let tstop  = run_cyc[r]*per + tb
  set code_o = "$&code_o"
  set code_m = "$&code_m"
  set hold   = "$&hold"
  set calv   = "$&calv"
  set tstop  = "$&tstop"
  alterparam co   = $code_o
  alterparam cm   = $code_m
  alterparam hold = $hold
  alterparam cal  = $calv
  reset
  tran 2n $tstop 0 50n
  let ok = 1

  * ---- capacitance, cycle 1 with b_out high and cycle 3 with it low ----
  * Charge over each ramp of node 1 from 10 to 90 % of the supply. The rests
  * are left out: the loaded stage holds node 1 there, so charge that leaks
  * across an off plate while node 1 rests does not move the DCO's edges.
  foreach cyc 1 3
    let t1 = $cyc*per + tb + 0.8u
    let t2 = ($cyc + 1)*per + 0.5u
    let t3 = ($cyc + 1)*per + tb
    set t1 = "$&t1"
    set t2 = "$&t2"
    let got = 1
    foreach node top ref
      let ta = sentinel
      let tz = sentinel
      let tc = sentinel
      let td = sentinel
      meas tran ta when v($node)=$low  rise=1 td=$t1
      meas tran tz when v($node)=$high rise=1 td=$t1
      meas tran tc when v($node)=$high fall=1 td=$t2
      meas tran td when v($node)=$low  fall=1 td=$t2
      * the crossings must be this cycle's edges, in order
      let got = got*(t1 lt ta)*(ta lt tz)*(tz lt t2)*(t2 lt tc)*(tc lt td)*(td lt t3)
    end
    * the charge is read at the crossing itself, not at a printed time
    let mi = 0
    foreach meter qco qcm qref
      if mi eq 2
        set node = ref
      else
        set node = top
      end
      let qa = sentinel
      let qz = sentinel
      let qc = sentinel
      let qd = sentinel
      meas tran qa find v($meter) when v($node)=$low  rise=1 td=$t1
      meas tran qz find v($meter) when v($node)=$high rise=1 td=$t1
      meas tran qc find v($meter) when v($node)=$high fall=1 td=$t2
      meas tran qd find v($meter) when v($node)=$low  fall=1 td=$t2
      let got = got*(qa lt 1e29)*(qz lt 1e29)*(qc lt 1e29)*(qd lt 1e29)
      let rise_$meter = (qz - qa)*1e-12/(high - low)
      let fall_$meter = (qc - qd)*1e-12/(high - low)
      let mi = mi + 1
    end
    let ok = ok*got
    let ref_err = abs((rise_qref + fall_qref)/2 - calv)
    let cal_error[r] = (ref_err gt cal_error[r]) ? ref_err : cal_error[r]
    if $cyc eq 1
      let c_co_high[r] = (rise_qco + fall_qco)/2
      let c_cm_high[r] = (rise_qcm + fall_qcm)/2
      let c_co_edge[r] = rise_qco - fall_qco
      let c_cm_edge[r] = rise_qcm - fall_qcm
    else
      let c_co_low[r] = (rise_qco + fall_qco)/2
      let c_cm_low[r] = (rise_qcm + fall_qcm)/2
    end
  end

  * ---- node 1 at every b_out edge of the long runs ----
  * The step is node 1's move over the 50 ns after the edge, less the slope
  * of its tail over the 200 ns before it. Edge 0 is kept apart. Node 1 is
  * also read 20 ns before each edge and 0.4 us before it turns around, and
  * the b_out plate 20 ns before and 100 ns after each edge.
  if run_cyc[r] gt 4
    compose edges values 0 2 4 5 10 11
    let top_at = vector(6)*0
    let bf_at  = vector(6)*0
    let e = 0
    while e lt length(edges)
      let te = tb + edges[e]*per
      let ta = te - 220n
      let tz = te - 20n
      let tc = te + 50n
      let tf = te + 100n
      let tt = te + 1.6u
      set ta = "$&ta"
      set tz = "$&tz"
      set tc = "$&tc"
      set tf = "$&tf"
      set tt = "$&tt"
      let va   = sentinel
      let vz   = sentinel
      let vc   = sentinel
      let turn = sentinel
      let bz   = sentinel
      let bfa  = sentinel
      meas tran va   find v(top)    at=$ta
      meas tran vz   find v(top)    at=$tz
      meas tran vc   find v(top)    at=$tc
      meas tran turn find v(top)    at=$tt
      meas tran bz   find v(xcm.bf) at=$tz
      meas tran bfa  find v(xcm.bf) at=$tf
      let ok   = ok*(va lt 1e29)*(vz lt 1e29)*(vc lt 1e29)*(turn lt 1e29)*(bz lt 1e29)*(bfa lt 1e29)
      let step = vc - vz - (vz - va)*70n/200n
      let top_at[e] = vz
      let bf_at[e]  = bz
      if e eq 0
        let first_step[r] = step
      else
        let rail[r]      = (abs(vz) gt abs(rail[r])) ? vz : rail[r]
        if (e eq 2) + (e eq 4)
          let turn_rise[r] = (abs(turn) gt abs(turn_rise[r])) ? turn : turn_rise[r]
        else
          let turn_fall[r] = (abs(turn) gt abs(turn_fall[r])) ? turn : turn_fall[r]
        end
        let step_up[r]   = (step gt step_up[r]) ? step : step_up[r]
        let step_down[r] = (step lt step_down[r]) ? step : step_down[r]
      end
      * b_out rises at edges 0, 2 and 4 of the list
      if (e eq 0) + (e eq 2) + (e eq 4)
        let bf_settle[r] = (abs(bfa) gt abs(bf_settle[r])) ? bfa : bf_settle[r]
      end
      let e = e + 1
    end

    * Cm's own charge change while it floats, as a voltage on Cm: from the
    * b_out fall at edge 2 to the rise at edge 4, and from 5 to 10. Node
    * 1's tail moves the plate too, but that returns with node 1.
    let own1 = (top_at[2] - bf_at[2]) - (top_at[1] - bf_at[1])
    let own2 = (top_at[4] - bf_at[4]) - (top_at[3] - bf_at[3])
    let cm_own[r] = (abs(own1) gt abs(own2)) ? own1 : own2
    let own_step[r] = cm_own[r]*c_cm_high[r]/(c_co_high[r] + c_cm_high[r])

    * ---- the b_out plate while node 1 rises in cycle 1, b_out high ----
    let t1 = per + tb + 0.8u
    let t2 = 2*per + 0.5u
    set t1 = "$&t1"
    set t2 = "$&t2"
    let hi = -sentinel
    meas tran hi max v(xcm.bf) from=$t1 to=$t2
    let ok = ok*(hi gt -1e29)
    let bf_ramp[r] = hi

    * ---- the b_out plate over its longest low run, cycles 5 to 9 ----
    let tf0 = tb + 5*per + 100n
    let tf1 = tb + 10*per - 100n
    set tf0 = "$&tf0"
    set tf1 = "$&tf1"
    let lo = sentinel
    let hi = -sentinel
    meas tran lo min v(xcm.bf) from=$tf0 to=$tf1
    meas tran hi max v(xcm.bf) from=$tf0 to=$tf1
    let ok = ok*(lo lt 1e29)*(hi gt -1e29)
    let bf_low[r]  = lo
    let bf_high[r] = hi
  end

  * ---- code plates at code 0, all off: first fall and last cycle ----
  if r lt 2
    let tr1 = tb - 100n
    let tl0 = tb + 11*per + 100n
    let tl1 = tb + 12*per - 100n
    set tr1 = "$&tr1"
    set tl0 = "$&tl0"
    set tl1 = "$&tl1"
    foreach node xco.b0 xco.b1 xco.b2 xco.b3 xco.b4 xco.b5 xco.b6 xco.b7 xco.b8 xcm.b0 xcm.b1 xcm.b2 xcm.b3 xcm.b4 xcm.b5 xcm.b6
      let lo  = sentinel
      let hi  = -sentinel
      let lo0 = sentinel
      meas tran lo  min v($node) from=$tl0 to=$tl1
      meas tran hi  max v($node) from=$tl0 to=$tl1
      meas tran lo0 min v($node) from=0    to=$tr1
      let ok = ok*(lo lt 1e29)*(hi gt -1e29)*(lo0 lt 1e29)
      let plate_low[r]  = (lo lt plate_low[r]) ? lo : plate_low[r]
      let plate_high[r] = (hi gt plate_high[r]) ? hi : plate_high[r]
      if r eq 0
        let reset_low = (lo0 lt reset_low) ? lo0 : reset_low
      end
    end
  end
  let taken[r] = ok
  let r = r + 1
end

* --------------------------------------------------------------------------
* Report
* --------------------------------------------------------------------------

* Bit k's step is its run against code 0, b_out high; bit 8 of Co and bit 6
* of Cm are the mid run.
compose co_run values 4 5 6 7 8 9 10 11 2
compose cm_run values 4 5 6 7 8 9 2
let co_step = vector(9)*0
let cm_step = vector(7)*0
let k = 0
while k lt 9
  let co_step[k] = c_co_high[co_run[k]] - c_co_high[1]
  let k = k + 1
end
let k = 0
while k lt 7
  let cm_step[k] = c_cm_high[cm_run[k]] - c_cm_high[1]
  let k = k + 1
end

* Carry error at bit k, in LSB of the measured span: bit k against all the
* bits below it plus one LSB.
let co_lsb = (c_co_high[3] - c_co_high[1])/511
let cm_lsb = (c_cm_high[3] - c_cm_high[1])/127
let co_carry = 0
let cm_carry = 0
let below = co_step[0]
let k = 1
while k lt 9
  let carry    = (co_step[k] - below)/co_lsb - 1
  let co_carry = (abs(carry) gt abs(co_carry)) ? carry : co_carry
  let below    = below + co_step[k]
  let k = k + 1
end
let co_sum_error = c_co_high[3] - c_co_high[1] - below
let below = cm_step[0]
let k = 1
while k lt 7
  let carry    = (cm_step[k] - below)/cm_lsb - 1
  let cm_carry = (abs(carry) gt abs(cm_carry)) ? carry : cm_carry
  let below    = below + cm_step[k]
  let k = k + 1
end
let cm_sum_error = c_cm_high[3] - c_cm_high[1] - below

* Co must not move with b_out by a quarter LSB; the two cycles of runs 1 to 11
let co_bout = 0
let k = 1
while k lt runs
  let co_bout = (abs(c_co_high[k] - c_co_low[k]) gt co_bout) ? abs(c_co_high[k] - c_co_low[k]) : co_bout
  let k = k + 1
end

echo
let k = 0
while k lt 9
  let x = co_step[k]*1e15
  set bit = "$&k"
  echo "co_bit{$bit}_ff = $&x"
  let k = k + 1
end
let k = 0
while k lt 7
  let x = cm_step[k]*1e15
  set bit = "$&k"
  echo "cm_bit{$bit}_ff = $&x"
  let k = k + 1
end
let x = c_co_high*1e12
let y = x[1]
echo "co_code0_pf = $&y"
let y = x[2]
echo "co_mid_pf = $&y"
let y = x[3]
echo "co_top_pf = $&y"
let x = c_cm_high*1e12
let y = x[1]
echo "cm_code0_pf = $&y"
let y = x[2]
echo "cm_mid_pf = $&y"
let y = x[3]
echo "cm_top_pf = $&y"
let x = c_cm_low*1e15
let y = x[1]
echo "cm_code0_bout_low_ff = $&y"
let y = x[2]
echo "cm_mid_bout_low_ff = $&y"
let y = x[3]
echo "cm_top_bout_low_ff = $&y"
let x = c_co_edge*1e15
let y = x[1]
echo "co_code0_rise_minus_fall_ff = $&y"
let x = c_cm_edge*1e15
let y = x[1]
echo "cm_code0_rise_minus_fall_ff = $&y"
let x = co_bout*1e15
echo "co_bout_change_ff = $&x"
let x = co_sum_error*1e15
echo "co_sum_error_ff = $&x"
let x = cm_sum_error*1e15
echo "cm_sum_error_ff = $&x"
echo "co_carry_error_lsb = $&co_carry"
echo "cm_carry_error_lsb = $&cm_carry"
let x = step_up*1e3
let y = x[1]
echo "top_step_up_code0_mv = $&y"
let y = x[2]
echo "top_step_up_mid_mv = $&y"
let y = x[3]
echo "top_step_up_top_mv = $&y"
let x = step_down*1e3
let y = x[1]
echo "top_step_down_code0_mv = $&y"
let y = x[2]
echo "top_step_down_mid_mv = $&y"
let y = x[3]
echo "top_step_down_top_mv = $&y"
let x = rail*1e3
let y = x[1]
echo "top_at_edge_code0_mv = $&y"
let y = x[2]
echo "top_at_edge_mid_mv = $&y"
let y = x[3]
echo "top_at_edge_top_mv = $&y"
let x = turn_rise*1e3
let y = x[1]
echo "top_at_turn_after_rise_code0_mv = $&y"
let y = x[2]
echo "top_at_turn_after_rise_mid_mv = $&y"
let y = x[3]
echo "top_at_turn_after_rise_top_mv = $&y"
let x = turn_fall*1e3
let y = x[1]
echo "top_at_turn_after_fall_code0_mv = $&y"
let y = x[2]
echo "top_at_turn_after_fall_mid_mv = $&y"
let y = x[3]
echo "top_at_turn_after_fall_top_mv = $&y"
let x = own_step*1e3
let y = x[1]
echo "top_step_own_code0_mv = $&y"
let y = x[2]
echo "top_step_own_mid_mv = $&y"
let y = x[3]
echo "top_step_own_top_mv = $&y"
let x = cm_own*1e3
let y = x[1]
echo "cm_float_drift_code0_mv = $&y"
let y = x[2]
echo "cm_float_drift_mid_mv = $&y"
let y = x[3]
echo "cm_float_drift_top_mv = $&y"
let x = bf_settle*1e3
let y = x[1]
echo "bf_100ns_after_bout_rise_code0_mv = $&y"
let y = x[2]
echo "bf_100ns_after_bout_rise_mid_mv = $&y"
let y = x[3]
echo "bf_100ns_after_bout_rise_top_mv = $&y"
let x = bf_ramp*1e3
let y = x[1]
echo "bf_during_rise_code0_mv = $&y"
let y = x[2]
echo "bf_during_rise_mid_mv = $&y"
let y = x[3]
echo "bf_during_rise_top_mv = $&y"
let y = bf_ramp[2]/supply*100
echo "cm_series_loss_mid_pct = $&y"
let x = bf_low*1e3
let y = x[1]
echo "bf_low_code0_mv = $&y"
let y = x[2]
echo "bf_low_mid_mv = $&y"
let y = x[3]
echo "bf_low_top_mv = $&y"
let x = (bf_high - supply)*1e3
let y = x[1]
echo "bf_high_above_vdd_code0_mv = $&y"
let y = x[2]
echo "bf_high_above_vdd_mid_mv = $&y"
let y = x[3]
echo "bf_high_above_vdd_top_mv = $&y"
let x = plate_low*1e3
let y = x[1]
echo "plate_low_mv = $&y"
let y = x[0]
echo "plate_low_after_reset_mv = $&y"
let x = (plate_high - supply)*1e3
let y = x[1]
echo "plate_high_above_vdd_mv = $&y"
let y = x[0]
echo "plate_high_above_vdd_after_reset_mv = $&y"
let x = reset_low*1e3
echo "plate_low_first_fall_mv = $&x"
let x = first_step*1e3
let y = x[0]
echo "top_step_first_edge_after_reset_mv = $&y"
let x = vecmax(cal_error)*1e15
echo "check_capacitor_error_ff = $&x"
echo "switch_off_code_pa = $leak_code"
echo "switch_off_stack_pa = $leak_stack"
echo "switch_off_bout_pa = $leak_bout"
echo "switch_on_code_kohm = $on_code"
echo "switch_on_stack_kohm = $on_stack"
echo "switch_on_bout_kohm = $on_bout"
* b_out switch with the whole top-code Cm, against 1.5 us of low rest
let x = $on_bout*1e3*c_cm_high[3]*1e9
echo "bout_switch_rc_top_ns = $&x"

* ---- pass ----
* The plates and steps count in steady running (runs 1 to 3); the first
* fall and first b_out edge after a reset are printed above.
let measured = vecmin(taken)
let plates   = (plate_low[1] gt -0.2)*(plate_high[1] lt supply + 0.2)
let plates   = plates*(bf_low[1] gt -0.2)*(bf_low[2] gt -0.2)*(bf_low[3] gt -0.2)
let plates   = plates*(bf_high[1] lt supply + 0.2)*(bf_high[2] lt supply + 0.2)*(bf_high[3] lt supply + 0.2)
let steps = 1
let k = 1
while k lt 4
  let steps = steps*(abs(own_step[k]) lt 2e-3)*(step_down[k] gt -2e-3)*(abs(bf_settle[k]) lt 1e-3)
  let k = k + 1
end
let codes    = (abs(co_carry) lt 0.5)*(abs(cm_carry) lt 0.5)*(co_bout lt 1e-15)
let check    = vecmax(cal_error) lt 0.1e-15
let bank_pass = measured*plates*steps*codes*check*picks_ok
echo "plates_pass = $&plates"
echo "steps_pass = $&steps"
echo "codes_pass = $&codes"
echo "check_pass = $&check"
echo "picks_pass = $&picks_ok"
echo "measured = $&measured"
echo "bank_pass = $&bank_pass"
.endc
.end
