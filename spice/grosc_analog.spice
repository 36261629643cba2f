* ==========================================================================
* grosc_analog.spice: transistor level of the grosc macro
* ==========================================================================

.include grosc_core.spice

.subckt grosc_analog VDDA VDDL VSS IBIAS EN SENSE
+ CO[8] CO[7] CO[6] CO[5] CO[4] CO[3] CO[2] CO[1] CO[0]
+ CM[6] CM[5] CM[4] CM[3] CM[2] CM[1] CM[0]
+ BOUT CLK

xcore VDDA VSS IBIAS EN SENSE b_out
+ CO[8] CO[7] CO[6] CO[5] CO[4] CO[3] CO[2] CO[1] CO[0]
+ CM[6] CM[5] CM[4] CM[3] CM[2] CM[1] CM[0]
+ stap stapb dtap dtapb run grosc_core

* ---------------------------------------------------------------------------
* Phase detector
* ---------------------------------------------------------------------------
* The DCO's rising tap samples the SCO tap; b_out gates Cm for the next cycle.
xff VDDA VSS stap dtap run b_out b_outn dff

* ---------------------------------------------------------------------------
* Level shifters to VDDL
* ---------------------------------------------------------------------------
xlsb VDDL VSS b_out b_outn BOUT lshift
xlsc VDDL VSS dtap dtapb CLK  lshift

.ends grosc_analog
