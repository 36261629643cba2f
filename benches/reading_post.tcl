# ==========================================================================
# reading_post.tcl: duty and reading of the reading deck
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]

set settle_cycles  16
set measure_cycles 256

set cycles [dict get [macro::cycles [file join $env(SIGNOFF_DIR) reading.txt]] cycles]
set bits   [measure::bits $cycles]
set first  [expr {max([measure::lock_cycle $bits 16] - 1, $settle_cycles)}]
set duty   [measure::duty $bits $first $measure_cycles]

measure::print cycles [llength $cycles]

# untrimmed mid codes: the reading assumes the designed line
measure::print duty $duty
measure::print reading_pf [expr {5.0 + 1.5 * ($duty - 0.2) / 0.6}]
