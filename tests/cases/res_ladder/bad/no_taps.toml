[[cell]]
name = "letra_ladder_no_taps"
generator = "res_ladder"
w = 0.35
l = 1
count = 16
