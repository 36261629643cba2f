sensor_cap: effective capacitance of the bench sensor, charge over swing
* ==========================================================================
* sensor_cap.sp: sensor capacitance as charge over a 1.0 V swing
* ==========================================================================

* --------------------------------------------------------------------------
* Models
* --------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../spice/sensor.spice

.temp 27

* --------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------

.param rh_case    = 10
.param csens_case = 0

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------

Vvdda vdda 0 dc 1.0

* --------------------------------------------------------------------------
* Sensor under test
* --------------------------------------------------------------------------

* Every drive ramps 0 to 1.0 V in 1 us through 1.16 kohm, so the node has
* settled far below 1 uV by the end of the 1.5 us window.
Vdrive_sensor drive_sensor 0 pwl(0 0 10n 0 1.01u 1.0)
Xr_sensor     drive_sensor sense_sensor 0 rppd w=0.5u l=2u       $ 1.16 kohm drive, 0.3 fF of its own
Xsensor       sense_sensor 0 vdda sensor rh={rh_case} csens={csens_case}

* --------------------------------------------------------------------------
* Known linear load
* --------------------------------------------------------------------------

Vdrive_ref drive_ref 0 pwl(0 0 10n 0 1.01u 1.0)
Xr_ref     drive_ref sense_ref 0 rppd w=0.5u l=2u                $ same drive as the sensor
Xc_ref     sense_ref 0 cparasitic c=1p                           $ 1 pF known answer

* --------------------------------------------------------------------------
* Pad alone
* --------------------------------------------------------------------------

* The junction charge law of both clamps plus the plate gives 84.64 fF.
Vdrive_pad drive_pad 0 pwl(0 0 10n 0 1.01u 1.0)
Xr_pad     drive_pad sense_pad 0 rppd w=0.5u l=2u                $ same drive as the sensor
Xplate_pad sense_pad 0 cparasitic c=30.7f                        $ pad plate, as in the sensor
Xesd_vss   vdda sense_pad 0 diodevss_2kv                         $ pad clamp to ground
Xesd_vdd   vdda sense_pad 0 diodevdd_2kv                         $ pad clamp to supply

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=7

tran 1n 1.5u 0 2n
meas tran q_rh10  integ i(vdrive_sensor) from=0 to=1.5u
meas tran q_ref   integ i(vdrive_ref)    from=0 to=1.5u
meas tran q_pad   integ i(vdrive_pad)    from=0 to=1.5u
let ceff_rh10_pf = -q_rh10 / 1.0 * 1e12
let ceff_ref_pf  = -q_ref  / 1.0 * 1e12
let ceff_pad_ff  = -q_pad  / 1.0 * 1e15
print ceff_rh10_pf
print ceff_ref_pf
print ceff_pad_ff

alterparam rh_case=90
reset
tran 1n 1.5u 0 2n
meas tran q_rh90 integ i(vdrive_sensor) from=0 to=1.5u
let ceff_rh90_pf = -q_rh90 / 1.0 * 1e12
print ceff_rh90_pf

alterparam csens_case=5.75e-12
reset
tran 1n 1.5u 0 2n
meas tran q_csens integ i(vdrive_sensor) from=0 to=1.5u
let ceff_csens_pf = -q_csens / 1.0 * 1e12
print ceff_csens_pf

* A small total leaves the pad as most of it, so this run checks the pad
* figures inside the model to about 1 fF.
alterparam csens_case=0.2e-12
reset
tran 1n 1.5u 0 2n
meas tran q_small integ i(vdrive_sensor) from=0 to=1.5u
let ceff_small_pf = -q_small / 1.0 * 1e12
print ceff_small_pf
.endc

.end
