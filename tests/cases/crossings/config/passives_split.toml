# ------------------------------------------------------------------------------
# passives_split.toml   Resistors and capacitors at opposite corners
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/config/limits.toml"

[[corner]]
name    = "ff_cold_high_1v62"
process = "ff"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "low"

[[bench]]
name = "dc"
deck = "benches/halver/dc.sp"
