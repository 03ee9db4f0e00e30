# The stand-ins just under and just over the limit, over first.

[[cell]]
name = "letra_mos_standin_over"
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
