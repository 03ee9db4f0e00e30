[[cell]]
name = "letra_mos_narrow"
device = "nfet_01v8"
w = 0
l = 0.15
