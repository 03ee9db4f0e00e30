[[cell]]
name = "letra_ladder_repeated"
generator = "res_ladder"
w = 0.35
l = 1
count = 16
taps = [4, 4]
