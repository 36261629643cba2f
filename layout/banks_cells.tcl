# ==========================================================================
# banks_cells.tcl: draw cobank and cmbank alone for checks
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here banks.tcl]

set out [file normalize [file join $here .. build layout]]
file mkdir [file join $out banks]
cd [file join $out banks]

foreach bank {cobank cmbank} {
    load $bank -force
    set map [banks::$bank]
    load $bank
    gds write [file join $out $bank.gds]
    set spec [set banks::$bank]
    set handle [open $bank.map w]
    puts $handle [banks::text_map $map \
        [expr {([dict get $spec columns] - 1) / 2}] [expr {([dict get $spec rows] - 1) / 2}]]
    close $handle
}

# Magic's empty start-up cell has no name and would stop writeall
foreach bank {cobank cmbank} {
    load $bank
    save $bank
    foreach child [cellname list children $bank] {
        load $child
        save $child
    }
}

quit -noprompt
