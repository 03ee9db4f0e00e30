[[cell]
name = "letra_broken"
