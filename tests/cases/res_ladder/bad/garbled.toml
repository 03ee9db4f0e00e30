[[cell]]
name = "letra_ladder_garbled"
generator = "res_ladder"
count = 16
taps = [4, 8
