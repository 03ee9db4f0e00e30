cell = "letra_pair_x"
