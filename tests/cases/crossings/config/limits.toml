# ------------------------------------------------------------------------------
# limits.toml   Locked rows and corners for the crossings cases
# ------------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[spec]]
name   = "ratio_err"
figure = "dc.ratio_err_pct"
max    = 0.1
unit   = "%"
about  = "systematic |Ia/Ib-1| # not a comment"

[[spec]]
name      = "mc_sigma"
figure    = "mc.ratio_dev_pct"
max       = 0.3
samples   = 40
statistic = "sigma"
corners   = ["tt", "ss_cold"]

[[spec]]
name   = "ibias_room"
figure = "dc.ibias_room_v"
min    = 0.3
unit   = "V"

[[spec]]
name   = "rout_dc"
figure = "rout.rout_dc_min_mohm"
min    = 5
unit   = "MOhm"
