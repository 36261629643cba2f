# ==========================================================================
# standin_limits_good.toml: two corners with known answers
# ==========================================================================

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.0
temp    = 27
params  = {vddl = 1.2}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.9
temp    = 0
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vddl = 1.08, vbias = 0.45}

[[spec]]
name   = "skipped"
figure = "search.err_pct"
at     = {csens = [5.0e-12, 6.5e-12]}
