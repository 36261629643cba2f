# ==========================================================================
# standin_config_good.toml: benches, library and options with known answers
# ==========================================================================

include = "standin_limits_good.toml"

[library]
cells     = ["alpha", "beta"]
schematic = "build/netlist/{cell}.spice"

[spice]
options = "reltol=1e-4 method=gear"   # after the seed

[[bench]]
name = "sweep"
deck = "benches/sweep.sp"
post = "tclsh benches/sweep_post.tcl"

[[bench]]
name    = "search"
command = "tclsh benches/search.tcl --fast"
cell    = ["alpha", "beta"]

# a single cell may be a plain string
[[bench]]
name    = "probe"
command = "tclsh benches/probe.tcl"
cell    = "beta"

[[spec]]
name   = "skipped"
figure = "search.err_pct"
at     = {csens = [5.0e-12, 6.5e-12], vdd = [0.9, 1.1]}
