Probe decks of the review of the architecture additions (doc/design_review.rst). Each deck runs on its own with `ngspice -b DECK` against the kit's combined library under $PDK_ROOT (ngspice expands the variable in the .lib line); the `.tmpl` files are the templates from which the per-corner decks were written, and `read_current.txt` is the output of the `rd_*.sp` runs.
