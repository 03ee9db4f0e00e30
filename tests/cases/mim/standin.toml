# Stand-ins for extracted MiM arrays: four kit units of 5 x 5 um, each with a known extra capacitor
# or none (letra_mim_standin_*.spice), listed as the deck generator reads mim_array cells.

[[cell]]
name = "letra_mim_standin_clean"
generator = "mim_array"
w = 5
l = 5
columns = 2
rows = 2

[[cell]]
name = "letra_mim_standin_plates"
generator = "mim_array"
w = 5
l = 5
columns = 2
rows = 2

[[cell]]
name = "letra_mim_standin_top"
generator = "mim_array"
w = 5
l = 5
columns = 2
rows = 2

[[cell]]
name = "letra_mim_standin_bottom"
generator = "mim_array"
w = 5
l = 5
columns = 2
rows = 2
