* tt temp=27 vdd=1.0
.lib /cards/cornerMOSlv.lib mos_tt
.lib /cards/cornerMOShv.lib mos_tt
.lib /cards/cornerRES.lib res_typ
.lib /cards/cornerCAP.lib cap_typ
.lib /cards/cornerHBT.lib hbt_typ
.lib /cards/cornerDIO.lib dio_tt
.include /cards/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.0
.param vddl=1.2
