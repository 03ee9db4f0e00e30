[[cell]]
name = "letra_ring_ptap_small"
generator = "guard_ring"
device = "nfet_01v8"
w = 2
l = 0.15
