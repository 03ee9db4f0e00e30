# The stand-in array of letra_mos_standin.spice, as the mos bench's deck generator reads it
[[cell]]
name = "letra_mos_standin"
device = "nfet_01v8"
w = 2
l = 0.15
fingers = 4
rows = 2
