[[cell]]
name = "letra_mos_misspelt"
device = "nfet_01v8"
w = 2
l = 0.15
finger = 4
