# ------------------------------------------------------------------------------
# grid_gap.toml   Three of four crossings, ff hot left out
# ------------------------------------------------------------------------------
[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[bench]]
name = "dc"
deck = "benches/halver/dc.sp"
