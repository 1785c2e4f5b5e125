# ------------------------------------------------------------------------------
# own.toml   Own rows for the crossings cases
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/config/limits.toml"

[[bench]]
name = "dc"
deck = "benches/halver/dc.sp"
post = "tclsh benches/halver/dc.tcl"

[[spec]]
name   = "compliance"
figure = "dc.compliance_v"
max    = 0.65
unit   = "V"

[[spec]]
name   = "ratio_err_ibias"
figure = "dc.ratio_err_pct"
max    = 0.1
at     = {ibias = ["9u", "11u"]}

[[spec]]
name   = "mc_wide"
figure = "mc.ratio_dev_pct"
max    = 0.5
corners = [
    "tt",
    "ss_cold",
]
