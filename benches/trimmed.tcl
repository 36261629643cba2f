# ==========================================================================
# trimmed.tcl: error after trim, lock and conversion time of one point
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set lock_cycles    64
set measure_cycles 256
set window         16

# trim at 27 C and 1.0 V, then hold the codes
set codes [dict get [macro::characterise] codes]
set csens $env(SIGNOFF_CSENS)

# the point's own supply and temperature come from the header
set run  [dict create csens $csens co [dict get $codes co] cm [dict get $codes cm] stop 9.5e-3]
set file [lindex [macro::session trimmed [list $run]] 0]

set cycles [dict get [macro::cycles $file] cycles]
set needed [expr {$lock_cycles + $measure_cycles}]
if {[llength $cycles] < $needed} {
    error "the trimmed run holds [llength $cycles] DCO cycles, $needed needed"
}
set bits [measure::bits $cycles]

measure::print err_pct    [measure::err_pct [measure::duty $bits $lock_cycles $measure_cycles] $csens]
measure::print lock_cycle [measure::lock_cycle [lrange $bits 0 [expr {$needed - 1}]] $window]
measure::print conv_ms    [measure::conversion_ms [measure::mean_period $cycles $lock_cycles $measure_cycles]]

puts "trimmed codes: co [dict get $codes co], cm [dict get $codes cm]"
puts [format "ngspice CPU of this point: %.1f s" $macro::cpu]
