* ss temp=0 vdd=0.9 sample 3
.lib /cards/cornerMOSlv.lib mos_ss_mismatch
.lib /cards/cornerMOShv.lib mos_ss_mismatch
.lib /cards/cornerRES.lib res_wcs_mismatch
.lib /cards/cornerCAP.lib cap_wcs_mismatch
.lib /cards/cornerHBT.lib hbt_wcs_mismatch
.lib /cards/cornerDIO.lib dio_ss
.include /cards/sg13g2_bondpad.lib
.option seed=3 reltol=1e-4 method=gear
.temp 0
.param vdd=0.9
.param vddl=1.08
.param vbias=0.45
.param csens=6.5e-12
