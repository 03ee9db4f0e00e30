[[cell]]
name = "letra_mos_nfet_01v8_min"
generator = "mos_array"
device = "nfet_01v8"
w = 0.42
l = 0.15
