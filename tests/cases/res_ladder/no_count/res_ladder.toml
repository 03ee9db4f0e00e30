# A ladder whose count was left out.
[[cell]]
name = "letra_ladder_no_count"
generator = "res_ladder"
w = 0.35
l = 1
taps = [4]
