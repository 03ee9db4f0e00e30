[[cell]]
name = "letra_mos_unknown"
device = "nfet_99v9"
w = 2
l = 0.15
