# ==========================================================================
# standin_config_garbled.toml: a deck path without quotes
# ==========================================================================

[library]
cells     = ["alpha"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "sweep"
deck = benches/sweep.sp
