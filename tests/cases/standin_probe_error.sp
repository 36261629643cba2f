stand-in probe deck with an unknown cell
* ==========================================================================
* standin_probe_error.sp: an instance of a cell that no file defines
* ==========================================================================

vsupply vdd 0 {vdd}
xnone vdd 0 standin_no_such_cell

.control
op
echo "supply_v = 1"
.endc
.end
