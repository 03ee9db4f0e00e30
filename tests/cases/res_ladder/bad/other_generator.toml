[[cell]]
name = "letra_ring_ptap_small"
generator = "guard_ring"
tap = "ptap"
inner_width = 2
inner_height = 2
