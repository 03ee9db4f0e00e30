[[cell]]
name = "letra_ladder_uncounted"
generator = "res_ladder"
w = 0.35
l = 1
taps = [4]
