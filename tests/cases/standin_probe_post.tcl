# ==========================================================================
# standin_probe_post.tcl: reads the probe deck's output in its run folder
# ==========================================================================

set path [file join $env(SIGNOFF_DIR) probe.txt]
set channel [open $path r]
set rows [llength [lsearch -all -inline -not [split [string trim [read $channel]] \n] ""]]
close $channel
puts "post_rows = $rows"
puts "post_vdd = $env(SIGNOFF_VDD)"
