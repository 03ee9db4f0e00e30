[[cell]]
name = "letra_pair_unknown"
generator = "diff_pair"
device = "nfet_99v9"
w = 2
l = 0.5
