[mos]
w = 10.0
[[mos.table]
device = "pfet_g5v0d10v5"
