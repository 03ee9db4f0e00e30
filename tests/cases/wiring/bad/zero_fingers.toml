[[cell]]
name = "letra_mos_empty_row"
device = "pfet_01v8"
w = 1
l = 0.15
fingers = 0
