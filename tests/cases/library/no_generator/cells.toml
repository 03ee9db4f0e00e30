[[cell]]
name = "letra_orphan"
w = 1.0
