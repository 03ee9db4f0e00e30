# Stand-ins for extracted pairs: kit devices with resistors of known value (letra_pair_standin*.spice),
# listed as the deck generator reads diff_pair cells.

[[cell]]
name = "letra_pair_standin"
generator = "diff_pair"
device = "nfet_01v8"
w = 2
l = 0.5
fingers = 4

[[cell]]
name = "letra_pair_standin_source"
generator = "diff_pair"
device = "nfet_01v8"
w = 2
l = 0.5
fingers = 4

[[cell]]
name = "letra_pair_standin_drain"
generator = "diff_pair"
device = "nfet_01v8"
w = 2
l = 0.5
fingers = 4

[[cell]]
name = "letra_pair_standin_p"
generator = "diff_pair"
device = "pfet_g5v0d10v5"
w = 5
l = 2
fingers = 8
