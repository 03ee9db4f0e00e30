[[cell]]
name = "letra_mim_x"
generator = "mim_array"
w = 5
l = 5
colums = 2
