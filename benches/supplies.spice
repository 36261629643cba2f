* ==========================================================================
* supplies.spice: supplies, bias, enable and codes of the grosc benches
* ==========================================================================

.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdda  vdda_src 0 {vdd}
rdda  vdda_src vdda 10                                    $ supply source impedance
cdda  vdda 0 1n                                           $ supply decoupling
vddl  vddl_src 0 {vddl}
rddl  vddl_src vddl 10
cddl  vddl 0 1n
vref  vref 0 1.2
ibias vref ibias 300n                                     $ the tag's reference
rbias ibias 0 1g                                          $ its output resistance

* --------------------------------------------------------------------------
* Enable and static codes, at VDDL levels through 10 kOhm
* --------------------------------------------------------------------------
ven  en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 5n} {vddl})
ren  en_src en 1k                                         $ tag logic output

vco8 co8_src 0 {vddl * bit(co, 8)}
vco7 co7_src 0 {vddl * bit(co, 7)}
vco6 co6_src 0 {vddl * bit(co, 6)}
vco5 co5_src 0 {vddl * bit(co, 5)}
vco4 co4_src 0 {vddl * bit(co, 4)}
vco3 co3_src 0 {vddl * bit(co, 3)}
vco2 co2_src 0 {vddl * bit(co, 2)}
vco1 co1_src 0 {vddl * bit(co, 1)}
vco0 co0_src 0 {vddl * bit(co, 0)}
rco8 co8_src co[8] 10k
rco7 co7_src co[7] 10k
rco6 co6_src co[6] 10k
rco5 co5_src co[5] 10k
rco4 co4_src co[4] 10k
rco3 co3_src co[3] 10k
rco2 co2_src co[2] 10k
rco1 co1_src co[1] 10k
rco0 co0_src co[0] 10k

vcm6 cm6_src 0 {vddl * bit(cm, 6)}
vcm5 cm5_src 0 {vddl * bit(cm, 5)}
vcm4 cm4_src 0 {vddl * bit(cm, 4)}
vcm3 cm3_src 0 {vddl * bit(cm, 3)}
vcm2 cm2_src 0 {vddl * bit(cm, 2)}
vcm1 cm1_src 0 {vddl * bit(cm, 1)}
vcm0 cm0_src 0 {vddl * bit(cm, 0)}
rcm6 cm6_src cm[6] 10k
rcm5 cm5_src cm[5] 10k
rcm4 cm4_src cm[4] 10k
rcm3 cm3_src cm[3] 10k
rcm2 cm2_src cm[2] 10k
rcm1 cm1_src cm[1] 10k
rcm0 cm0_src cm[0] 10k

