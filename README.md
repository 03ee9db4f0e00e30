# LETRA

LETRA is a library of layout primitives for the SkyWater SKY130 process (sky130A), drawn by our own Python generators with klayout.db, and two blocks built from them.
The primitives are MOS finger arrays with dummies, tap guard rings, common-centroid pairs, cascode mirrors, MiM capacitor arrays, poly resistor ladders and a pnp.
letra_ldo is an internally compensated PMOS low-dropout regulator that gives 1.8 V or 1.2 V from a 2.1 V to 3.3 V input at up to 10 mA, with a 4-bit trim.
letra_sram8x8 is an 8-word by 8-bit 6T SRAM that runs from the extracted regulator.
Every cell carries its own SPICE schematic, written by the same generator from the same sizes as its layout.

What is built so far, and what is still open, is listed in `signoff/pending`, which CI prints on every run.
The design notes are in `doc/`, starting with `doc/design_review.rst`.

## Tools

| tool | version used | purpose |
|---|---|---|
| ngspice | 45 | simulation of every bench |
| Magic | 8.3.629 | DRC with the full rule set, extraction |
| netgen | 1.5.321 | LVS |
| KLayout | 0.30.8, and the klayout Python module 0.30.12 in `$PYTHON_EXE` | layout generators, DRC deck |
| xschem | 3.4.7 | schematics of the blocks, netlisted in batch mode |
| signoff | 1.6c | sign-off of every configuration in `signoff/` |
| Python | 3.11, with numpy and pytest from PyPI | generators, checks, tests |

The process kit is sky130A under `$PDK_ROOT`.

`signoff` is a tool the project needs and does not contain.
It judges the built layouts, netlists and benches against the specification in `signoff/*.limits.toml`, and its last line decides.
Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Use

On a fresh machine with the tools above on `PATH`:

```
make
make test
```

`make` creates a virtual environment in `.venv` from `$PYTHON_EXE` with its site packages (that Python provides klayout), installs numpy and pytest, builds every layout and netlist from source into `build/`, and runs `signoff run` on every configuration.
The regulator's schematic is netlisted from `ldo/*.sch` with xschem in batch mode (`make netlist`, which needs HOME to be a folder, as xschem keeps its settings in `~/.xschem`). Its sizes come from `python -m letra.sizing --write`, which rewrites `ldo/sizes.toml`, after which `make schematics` types out the ladder and multiplexer again. The sizing code needs only numpy. `signoff/ldo.toml` runs the regulator's benches in `ldo/benches/` on that schematic until its layout exists.
The primitives' benches in `benches/` (`mos`, `pair`, `mirror`, `mim`, `ladder`) are written from the cell lists in `letra/library/` by their `*_deck.py` scripts (`make benches`), and the sign-off checks that the committed decks equal the ones just built.
`make test` does the same set-up and build, runs pytest, the layout check (`make check-layout`) and the originality check, the same sign-off, and `make characterise`, which prints a fixed-seed Monte Carlo of the extracted pairs' offset and mirrors' ratio against the kit's mismatch coefficients by hand.

CI runs `.ci/run`, which installs what it uses and calls `make test`.
GDS files, extracted netlists and waveforms stay in `build/` and are never committed.
