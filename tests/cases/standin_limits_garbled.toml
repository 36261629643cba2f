# ==========================================================================
# standin_limits_garbled.toml: an inline table left open
# ==========================================================================

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.9
temp    = 0
params  = {vddl = 1.08
