[[cell]]
name = "letra_mirror_half"
device = "nfet_01v8"
w = 2
l = 1
ratio = 1.5
