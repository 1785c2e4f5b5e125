# ------------------------------------------------------------------------------
# study.toml   Two-case grid for the crossings cases
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/config/limits.toml"

[[corner]]
name    = "ff_cold_high_1v62"
process = "ff"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[bench]]
name = "dc"
deck = "benches/halver/dc.sp"
post = "tclsh benches/halver/dc.tcl"

[[bench]]
name = "rout"
deck = "benches/halver/rout.sp"
post = "tclsh benches/halver/rout.tcl"

[[spec]]
name    = "compliance_v"
figure  = "dc.compliance_v"
stretch = true
unit    = "V"

[[spec]]
name    = "in_200_v"
figure  = "dc.in_200_v"
stretch = true
unit    = "V"
