cell = "letra_ladder_small"
