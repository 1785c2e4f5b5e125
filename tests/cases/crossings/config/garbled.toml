# ------------------------------------------------------------------------------
# garbled.toml   A corner with a line that is not TOML
# ------------------------------------------------------------------------------
[[corner]]
name    = "ss_cold"
process = "ss"
vdd     1.62
temp    = -40
res     = "high"
cap     = "high"
