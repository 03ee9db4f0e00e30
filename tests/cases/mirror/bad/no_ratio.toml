[[cell]]
name = "letra_mirror_no_ratio"
device = "nfet_01v8"
w = 2
l = 1
