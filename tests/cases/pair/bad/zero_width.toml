[[cell]]
name = "letra_pair_narrow"
generator = "diff_pair"
device = "nfet_01v8"
w = 0
l = 0.5
