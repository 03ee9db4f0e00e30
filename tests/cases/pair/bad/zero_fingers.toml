[[cell]]
name = "letra_pair_none"
generator = "diff_pair"
device = "nfet_01v8"
w = 2
l = 0.5
fingers = 0
