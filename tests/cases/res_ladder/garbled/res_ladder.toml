# A cell list cut off in the middle of a table.
[[cell]]
name = "letra_ladder_garbled"
generator = "res_ladder"
w = 0.35
l = 1
count = 16
taps = [4, 8,
