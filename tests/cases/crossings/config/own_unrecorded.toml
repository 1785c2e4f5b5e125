# ------------------------------------------------------------------------------
# own_unrecorded.toml   A limit on a figure the study does not record
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/config/limits.toml"

[[spec]]
name   = "cas_margin"
figure = "dc.cas_margin_v"
min    = 0
unit   = "V"
