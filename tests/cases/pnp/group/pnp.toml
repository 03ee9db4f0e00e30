# A group shape that the generator does not draw.

[[cell]]
name = "letra_pnp_w0p68_2x2"
generator = "pnp"
emitter = 0.68
group = "2x2"
