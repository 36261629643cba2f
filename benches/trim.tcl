# ==========================================================================
# trim.tcl: offset before trim and trim ranges of one die
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set result [macro::characterise]
set model  [dict get $result model]
set codes  [dict get $result codes]

# offset at mid codes, from the die's own period model
set duty [trim::duty_model $model 5.0e-12 [trim::mid_code co] [trim::mid_code cm]]
measure::print offset_pct [measure::err_pct $duty 5.0e-12]

# spare codes of the code that the die's periods call for
measure::print co_spare [trim::spare [dict get $codes co] [trim::max_code co]]
measure::print cm_spare [trim::spare [dict get $codes cm] [trim::max_code cm]]

puts "trimmed codes: co [dict get $codes co], cm [dict get $codes cm]"
puts [format "ngspice CPU of this point: %.1f s" $macro::cpu]
