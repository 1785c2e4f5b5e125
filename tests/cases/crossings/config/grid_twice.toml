# ------------------------------------------------------------------------------
# grid_twice.toml   One crossing under two names
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/config/limits.toml"

[[corner]]
name    = "ff_cold_high_1v62"
process = "ff"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_cold_high_1v62"
process = "ss"
vdd     = 1.620
temp    = -40.0
res     = "high"
cap     = "high"

[[bench]]
name = "dc"
deck = "benches/halver/dc.sp"
