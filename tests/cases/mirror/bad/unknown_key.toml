[[cell]]
name = "letra_mirror_misspelt"
device = "nfet_01v8"
w = 2
l = 1
ratios = 2
