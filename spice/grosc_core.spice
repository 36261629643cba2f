* ==========================================================================
* grosc_core.spice: both rings, both banks and the shared bias
* ==========================================================================

.include ring.spice

.subckt grosc_core VDD VSS IBIAS EN SENSE BOUT
+ CO8 CO7 CO6 CO5 CO4 CO3 CO2 CO1 CO0 CM6 CM5 CM4 CM3 CM2 CM1 CM0
+ STAP STAPB DTAP DTAPB RUN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xbias VDD VSS IBIAS EN NBS PBS NBD PBD RUN RUNB bias

* ---------------------------------------------------------------------------
* Rings
* ---------------------------------------------------------------------------
xsco VDD VSS SENSE STAP STAPB NBS PBS RUN RUNB ring
xdco VDD VSS DTOP  DTAP DTAPB NBD PBD RUN RUNB ring

* ---------------------------------------------------------------------------
* DCO banks
* ---------------------------------------------------------------------------
xco VDD VSS DTOP CO8 CO7 CO6 CO5 CO4 CO3 CO2 CO1 CO0 cobank
xcm VDD VSS DTOP BOUT CM6 CM5 CM4 CM3 CM2 CM1 CM0 cmbank

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
xwns NBS   VSS cparasitic C=50f                            $ bias lines, mirror to ring
xwps PBS   VSS cparasitic C=50f
xwnd NBD   VSS cparasitic C=50f
xwpd PBD   VSS cparasitic C=50f
xwse SENSE VSS cparasitic C=30f                            $ SCO node 1 to the sensor pad
xwdt DTOP  VSS cparasitic C=30f                            $ DCO node 1 across both banks
xwbo BOUT  VSS cparasitic C=20f                            $ b_out along the Cm bank

.ends grosc_core
