[[cell]]
name = "letra_pair_garbled"
device = "nfet_01v8
w = 2
