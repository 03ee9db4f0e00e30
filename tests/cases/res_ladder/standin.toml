# Stand-in ladders for the ladder bench: eight units of w 0.35, l 1, taps either side of unit 3.
[[cell]]
name = "letra_ladder_standin_clean"
generator = "res_ladder"
w = 0.35
l = 1
count = 8
taps = [2, 4, 6]

[[cell]]
name = "letra_ladder_standin_long"
generator = "res_ladder"
w = 0.35
l = 1
count = 8
taps = [2, 4, 6]
