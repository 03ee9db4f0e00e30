[[cell]]
name = "letra_mirror_nvt"
device = "nfet_05v0_nvt"
w = 1
l = 0.9
ratio = 2
