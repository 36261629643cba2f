# ==========================================================================
# trimmed.tcl: error after trim, lock and conversion time of one point
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set lock_window    16
set lock_budget    64
set measure_cycles 256
set settle_cycles  16

# trim at 27 C and 1.0 V, then hold the codes
set result [macro::characterise]
set codes  [dict get $result codes]
set csens  $env(SIGNOFF_CSENS)

# Run long enough for the latest allowed lock and the window. The period at
# the point's own supply and temperature is not known yet, so the b_out-high
# period of the characterisation is taken with a third in hand.
set period 0.0
foreach point [dict get $result points] {
    set period [expr {max($period, [dict get $point t1_period])}]
}
set stop [expr {0.5e-3 + 1.33 * ($lock_budget + $measure_cycles) * $period}]

# the point's own supply and temperature come from the header
set run  [dict create csens $csens co [dict get $codes co] cm [dict get $codes cm] stop $stop]
set file [lindex [macro::session trimmed [list $run]] 0]

set cycles [dict get [macro::cycles $file] cycles]
set bits   [measure::bits $cycles]
set lock   [measure::lock_cycle $bits $lock_window]
set first  [expr {max($lock - 1, $settle_cycles)}]
if {[llength $cycles] < $first + $measure_cycles} {
    error "the trimmed run locks at cycle $lock and holds [llength $cycles] DCO cycles"
}

measure::print err_pct    [measure::err_pct [measure::duty $bits $first $measure_cycles] $csens]
measure::print lock_cycle $lock
measure::print conv_ms    [measure::conversion_ms [measure::mean_period $cycles $first $measure_cycles]]

puts "trimmed codes: co [dict get $codes co], cm [dict get $codes cm]"
puts [format "ngspice CPU of this point: %.1f s" $macro::cpu]
