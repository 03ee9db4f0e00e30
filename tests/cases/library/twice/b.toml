[[cell]]
name = "letra_same"
generator = "guard_ring"
