[[cell]]
name = "letra_ladder_misspelt"
generator = "res_ladder"
w = 0.35
l = 1
count = 16
tap = [4, 8, 12]
