[[cell]]
name = "letra_pair_same"
generator = "diff_pair"
device = "nfet_01v8"
w = 2
l = 0.5

[[cell]]
name = "letra_pair_same"
generator = "diff_pair"
device = "pfet_01v8"
w = 2
l = 0.5
