Probe decks of the review of the architecture additions (doc/design_review.rst). Each deck runs on its own with `ngspice -b DECK` against the kit's combined library under $PDK_ROOT (ngspice expands the variable in the .lib line); the `.tmpl` files are the templates from which the per-corner decks were written, and `read_current.txt` is the output of the `rd_*.sp` runs.

The `rd_*.sp`, `nom_*.sp`, `pass_*.sp` and `qg_*.sp` decks are generated, so change their template or the corner list and gate voltages in `write_decks.py`, then run `python3 review/probes/write_decks.py`. The script checks every template before it writes the first deck, and a missing or damaged template stops it with an error that names the file.
