# limits without the sqrtn_slope row
[[spec]]
name    = "sqrtn_pelgrom"
figure  = "sqrtn.pelgrom_dev_pct"
max     = 25
