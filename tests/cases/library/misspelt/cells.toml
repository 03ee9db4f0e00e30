# A cell list with a misspelt parameter (finger for fingers).

[[cell]]
name = "letra_mos_misspelt"
generator = "mos_array"
device = "nfet_01v8"
w = 0.42
l = 0.15
finger = 2
