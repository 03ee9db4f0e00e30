# A cell list naming a generator that does not exist.

[[cell]]
name = "letra_unknown_generator"
generator = "no_such_generator"
