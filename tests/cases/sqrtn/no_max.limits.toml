# the sqrtn_slope row with its max left out
[[spec]]
name    = "sqrtn_slope"
figure  = "sqrtn.slope"
min     = -0.6
stretch = true

[[spec]]
name    = "sqrtn_pelgrom"
figure  = "sqrtn.pelgrom_dev_pct"
max     = 25
