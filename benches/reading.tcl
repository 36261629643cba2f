# ==========================================================================
# reading.tcl: one reading of the macro at typical, 50 %RH
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set rh     [expr {[llength $argv] > 0 ? [lindex $argv 0] : 50}]
set folder [file join $macro::root build reading]
file mkdir $folder
file copy -force [file join $macro::root .spiceinit] $folder

set deck [list "* grosc reading at $rh %RH" {*}[macro::kit_models tt] ".temp 27" \
    ".param vdd = 1.0" ".param vddl = 1.2" ".param rh = $rh" ".param csens = 0" \
    ".param co = 256" ".param cm = 64" ".param t_enable = 10e-6"]
foreach cell {stage stage_load bias cobank cmbank tapbuf dff lshift} {
    lappend deck ".include [file join $macro::root build netlist $cell.spice]"
}
lappend deck ".include [file join $macro::root benches fixture.spice]" \
    ".control" "save time v(clk) v(bout) v(vddl)" "set wr_singlescale" "set wr_vecnames" \
    "tran 1u 9.5m 0 2u" "wrdata [file join $folder reading.txt] v(clk) v(bout) v(vddl)" ".endc" ".end"
macro::run $folder reading $deck

set cycles [dict get [macro::cycles [file join $folder reading.txt]] cycles]
set duty   [measure::duty [measure::bits $cycles] 64 256]

# untrimmed mid codes: the reading assumes the designed line
measure::print duty $duty
measure::print reading_pf [expr {5.0 + 1.5 * ($duty - 0.2) / 0.6}]
