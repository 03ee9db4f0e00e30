# A pnp with no emitter side.

[[cell]]
name = "letra_pnp_bare"
generator = "pnp"
