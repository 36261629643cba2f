# ==========================================================================
# reading.tcl: one reading of the macro at typical, 50 %RH
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set rh          [expr {[llength $argv] > 0 ? [lindex $argv 0] : 50}]
set folder      [file join $root build reading]
set models      [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
file mkdir $folder
file copy -force [file join $root .spiceinit] $folder

set deck [list "* grosc reading at $rh %RH" \
    ".lib [file join $models cornerMOSlv.lib] mos_tt" \
    ".lib [file join $models cornerRES.lib] res_typ" \
    ".lib [file join $models cornerCAP.lib] cap_typ" \
    ".lib [file join $models cornerDIO.lib] dio_tt" \
    ".option reltol=1e-4 method=gear" ".temp 27" \
    ".param vdd = 1.0" ".param vddl = 1.2" ".param rh = $rh" ".param csens = 0" \
    ".param co = 256" ".param cm = 64" ".param t_enable = 10e-6"]
foreach cell {stage stage_load bias cobank cmbank tapbuf dff lshift} {
    lappend deck ".include [file join $root build netlist $cell.spice]"
}
lappend deck ".include [file join $root benches fixture.spice]" \
    ".control" "save time v(clk) v(bout) v(vddl)" "set wr_singlescale" "set wr_vecnames" \
    "tran 1u 9.5m 0 2u" "wrdata [file join $folder reading.txt] v(clk) v(bout) v(vddl)" ".endc" ".end"
set handle [open [file join $folder reading.sp] w]
puts $handle [join $deck \n]
close $handle

cd $folder
if {[catch {exec ngspice -b reading.sp > reading.log 2>@1} message]} {
    error "ngspice failed: $message (see build/reading/reading.log)"
}
set table  [measure::read_table reading.txt]
set time   [measure::column $table time]
set level  [expr {[lindex [measure::column $table v(vddl)] end] / 2.0}]
set cycles [measure::dco_cycles $time [measure::column $table v(clk)] [measure::column $table v(bout)] $level]
set duty   [measure::duty [measure::bits $cycles] 64 256]

# untrimmed mid codes: the reading assumes the designed line
measure::print duty $duty
measure::print reading_pf [expr {5.0 + 1.5 * ($duty - 0.2) / 0.6}]
