Cell lists for `python -m letra.build`: one TOML file per generator, each `[[cell]]` with `name`, `generator` and the generator's parameters.
