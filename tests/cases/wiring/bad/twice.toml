[[cell]]
name = "letra_mos_same"
device = "nfet_01v8"
w = 1
l = 0.15

[[cell]]
name = "letra_mos_same"
device = "pfet_01v8"
w = 1
l = 0.15
