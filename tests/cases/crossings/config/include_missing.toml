# ------------------------------------------------------------------------------
# include_missing.toml   Includes a limits file that is not there
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/config/absent.toml"

[[bench]]
name = "dc"
deck = "benches/halver/dc.sp"
