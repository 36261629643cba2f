# ==========================================================================
# banks_cells.tcl: draw cobank and cmbank alone for checks
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here banks.tcl]

set out [file normalize [file join $here .. build layout]]
file mkdir [file join $out banks]
cd [file join $out banks]

# Stale views would be read back under the new drawing
foreach view [glob -nocomplain *.mag] {
    file delete $view
}

foreach bank {cobank cmbank} {
    load $bank -force
    lassign [banks::$bank] cells half_rows
    load $bank
    gds write [file join $out $bank.gds]
    set handle [open $bank.map w]
    puts $handle [banks::text_map $cells $half_rows]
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
