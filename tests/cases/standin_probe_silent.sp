stand-in probe deck that prints no figure
* ==========================================================================
* standin_probe_silent.sp: a run with no figure line
* ==========================================================================

vsupply vdd 0 {vdd}
rload   vdd 0 1k

.control
op
.endc
.end
