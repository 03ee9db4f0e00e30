[[cell]]
name = "letra_same"
generator = "mos_array"
