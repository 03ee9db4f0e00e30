# An emitter given as a word.

[[cell]]
name = "letra_pnp_wide"
generator = "pnp"
emitter = "wide"
