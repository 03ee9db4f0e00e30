# Stand-ins for extracted finger arrays: kit fingers behind resistor ladders of known value
# (letra_mos_standin*.spice), listed as the deck generator reads mos_array cells.

[[cell]]
name = "letra_mos_standin"
device = "nfet_01v8"
w = 2
l = 0.15
fingers = 4
rows = 2

[[cell]]
name = "letra_mos_standin_under"
device = "nfet_01v8"
w = 2
l = 0.15
fingers = 4
rows = 2

[[cell]]
name = "letra_mos_standin_over"
device = "nfet_01v8"
w = 2
l = 0.15
fingers = 4
rows = 2

[[cell]]
name = "letra_mos_standin_p"
device = "pfet_01v8"
w = 2
l = 0.15
fingers = 4
rows = 2
