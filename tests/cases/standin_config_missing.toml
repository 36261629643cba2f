# ==========================================================================
# standin_config_missing.toml: a command bench with no cell
# ==========================================================================

[library]
cells     = ["alpha"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name    = "search"
command = "tclsh benches/search.tcl"
