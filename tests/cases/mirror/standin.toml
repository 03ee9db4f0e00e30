# Stand-ins for extracted cascode mirrors (letra_mirror_standin*.spice), listed as the deck
# generator reads cascode_mirror cells: ratio 2, one 2/1 um reference finger, 2/0.5 um cascodes.

[[cell]]
name = "letra_mirror_standin"
generator = "cascode_mirror"
device = "nfet_01v8"
w = 2
l = 1
ratio = 2
cascode_l = 0.5

[[cell]]
name = "letra_mirror_standin_wide"
generator = "cascode_mirror"
device = "nfet_01v8"
w = 2
l = 1
ratio = 2
cascode_l = 0.5

[[cell]]
name = "letra_mirror_standin_narrow"
generator = "cascode_mirror"
device = "nfet_01v8"
w = 2
l = 1
ratio = 2
cascode_l = 0.5

[[cell]]
name = "letra_mirror_standin_p"
generator = "cascode_mirror"
device = "pfet_01v8"
w = 2
l = 1
ratio = 2
cascode_l = 0.5

[[cell]]
name = "letra_mirror_standin_p_extra"
generator = "cascode_mirror"
device = "pfet_01v8"
w = 2
l = 1
ratio = 2
cascode_l = 0.5
