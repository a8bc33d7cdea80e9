include = "configs/column.limits.toml"

[library]
cells = ["pixel"]   # a comment after a value

[[bench]]
name = "pr_loop"
deck = "benches/pr_loop.sp"

# PROJECT ROWS
[[spec]]
name = "headroom"
figure = "headroom.margin_mv"
min = 50
unit = "mV"
at = {iref = [1e-8, 5e-8]}

# PLANTED FAULTS
[[fault]]
name = "weak_mirror"
patch = "tests/faults/bias_pr_mirror_weak.patch"
fails = "spec:margin"
