# ==========================================================================
# standin_probe_command.tcl: the environment and header of a command bench
# ==========================================================================

foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED SIGNOFF_VDDL SIGNOFF_CSENS} {
    puts "$name: $env($name)"
}
puts "env_vdd = $env(SIGNOFF_VDD)"
puts "env_temp = $env(SIGNOFF_TEMP)"
puts "env_seed = $env(SIGNOFF_SEED)"
puts "env_vddl = $env(SIGNOFF_VDDL)"
puts "env_csens = $env(SIGNOFF_CSENS)"

set deck [file join $env(SIGNOFF_DIR) probe.sp]
set channel [open $deck w]
puts $channel [join [list "* stand-in command probe" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    "vsupply vdd 0 {vdd}" \
    "vload load 0 {csens * 1e12}" \
    ".control" "op" \
    "let supply_v = v(vdd)" \
    "let load_pf = v(load)" \
    "echo \"supply_v = \$&supply_v\"" \
    "echo \"load_pf = \$&load_pf\"" \
    ".endc" ".end"] \n]
close $channel
if {[catch {exec sh -c {cd "$1" && ngspice -b probe.sp} sh $env(SIGNOFF_DIR)} output]} {
    puts $output
    exit 1
}
puts $output
