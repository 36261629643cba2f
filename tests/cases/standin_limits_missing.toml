# ==========================================================================
# standin_limits_missing.toml: a corner with no temperature
# ==========================================================================

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.9
params  = {vddl = 1.08}
