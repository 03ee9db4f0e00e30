# An emitter side that the kit does not model.

[[cell]]
name = "letra_pnp_w1p00"
generator = "pnp"
emitter = 1.0
