kind = "models"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vdd_logic = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"

# ROWS
[[spec]]
name = "phase"
figure = "column.phase_error_deg"
max = 5
unit = "deg"
corners = ["tt"]
reason = "the typical corner alone, for the test"
at = {iref = 5e-8}

[[spec]]
name = "margin"
figure = "pr_loop.pm_deg"
min = 45
unit = "deg"
about = "Phase margin at 10 and 50 nA # not a comment"
at = {iref = [1e-8, 5e-8]}

[[spec]]
name = "spread"
figure = "pixel.gain_mv_per_pct"
max = 0.08
statistic = "sigma/mean"
samples = 4
corners = ["tt", "ss_cold", "ff_hot"]
unit = "ratio"

[[spec]]
name = "routing"
figure = "flow.drc_violations"
max = 0
unit = "count"
corners = ["tt"]
reason = "the flow runs its own corners"

[[spec]]
name = "tile"
figure = "tile64.neff_ratio"
min = 0.997
stretch = true
unit = "ratio"
