# ==========================================================================
# xschemrc: kit set-up plus the project's cells and symbols
# ==========================================================================

set env(PDK) ihp-sg13g2
set project_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$project_dir/symbols
append XSCHEM_LIBRARY_PATH :$project_dir/cells
set undo_type memory
set top_is_subckt 1
set spiceprefix 1
