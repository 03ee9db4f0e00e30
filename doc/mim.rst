MiM capacitor arrays
====================

``letra.cells.mim_array`` draws an array of sky130_fd_pr__cap_mim_m3_1 units: ``columns`` by ``rows`` active units of ``w`` by ``l`` um of capm, surrounded by a ring of dummy units of the same size.
The units are placed 0.84 um apart (capm.2a), and a single met3 sheet under all of them forms the bottom plates, reaching 0.5 um beyond the outer capm edges.
At that spacing capm.2b needs met3 in every gap anyway, so the sheet is the natural choice.
Magic recognises a unit as met3 under capm, and via3 on capm as the top-plate contact, which is all the layout needs.

The top plates are reached from met4 through via3 on the capm.
A horizontal met4 trunk runs in the gap above unit row ``rows // 2`` (the bottom dummy row counts as row 0) and leaves through the left dummy column to a 0.6 um stub beyond the sheet, where TOP is labelled.
From the trunk a 0.33 um strap runs up and down each active column.
It places a via3 column on every unit it crosses and a single via3 tab on the far unit.
We keep met4 off the rest of each plate because Magic counts met4 over capm as coupling to the met3 below.
In a trial, covering one 10 um unit with met4 added about 8 fF of wiring against the strap.

Each dummy has its top plate tied to the sheet.
One via3 on its capm and one on the sheet beside it are joined on met4 on the dummy's outer side.
A dummy is then a shorted device, which LVS drops.
The schematic still lists every dummy, as ``XDn BOT BOT sky130_fd_pr__cap_mim_m3_1 W=.. L=..``, so that it follows the layout.
Active units are listed one line each with the top plate first, for example ``XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - TOP
     - met4 stub at the left edge, on the trunk
     - top plate of every active unit
   * - BOT
     - met3 sheet, labelled in its lower-left margin
     - bottom plate of every unit, and the top plate of every dummy

Range
-----

The cell list keys are ``w`` and ``l`` (one unit's capm, in um on the 5 nm grid), ``columns`` and ``rows`` (active units, without the dummy ring).
The generator draws every size in this range clean in the kit's KLayout deck and in Magic's full rules, and refuses any other size before drawing, naming capm.1 or the accepted range of mim_array.
A misspelt or missing key is refused too, and so is a cell that leaves out ``rows``, because the default of one row is outside the range.

.. list-table::
   :header-rows: 1

   * - Key
     - Least
     - Greatest
   * - w, l
     - 3 um
     - 30 um
   * - columns
     - 1
     - 12
   * - rows
     - 2
     - 12

The upper limits bound the size of one cell and its extraction time.
The lower limits come from the mim_wiring row and not from the rules, which would allow 1 um units (capm.1).
The straps, the trunk and the stub do not shrink with the unit, so small arrays carry more wiring for their capacitance, and the figure is highest at ff, -40 C, where the kit's units are smallest.
A single row is the worst case, because each strap then feeds only one unit from the trunk.
Rows are therefore limited to two or more, and a single row of units is drawn as a single column instead, which holds the same units with less wiring.
The sweep below was run with ``signoff run --only pex,spec`` on a scratch configuration of these sizes with the mim bench (parasitics rc).

.. list-table:: wiring_pct of small arrays at ff, -40 C
   :header-rows: 1

   * - Units
     - wiring_pct
     - In the range
   * - 1 x 2 of 3 um
     - 4.617 %
     - yes, the highest figure in the range
   * - 1 x 12 of 3 um
     - 4.557 %
     - yes
   * - 2 x 12 of 3 um
     - 3.994 %
     - yes
   * - 1 x 2 of 2.8 um
     - 5.112 %
     - no
   * - 2 x 2 of 2 um
     - 6.767 %
     - no
   * - 2 x 1 of 3 um
     - 6.883 %
     - no
   * - 12 x 1 of 3 um
     - 5.454 %
     - no
   * - 1 x 1 of 5 um
     - 4.352 %
     - no (single row)

The cell measures (columns + 2) w + (columns + 1) 0.84 + 1.6 um across and (rows + 2) l + (rows + 1) 0.84 + 1 um high, with the origin at its lower-left corner.
The listed cells are:

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Size (um)
     - Units' capacitance at tt
   * - letra_mim_4x4_10
     - 4 x 4 of 10 x 10 um
     - 65.8 x 65.2
     - 3.297 pF
   * - letra_mim_2x2_3
     - 2 x 2 of 3 x 3 um
     - 16.12 x 15.52
     - 79.4 fF
   * - letra_mim_least
     - 1 x 2 of 3 x 3 um
     - 12.28 x 15.52
     - 39.7 fF
   * - letra_mim_largest
     - 12 x 12 of 30 x 30 um
     - 432.52 x 431.92
     - 261.8 pF
   * - letra_mim_wide
     - 12 x 2 of 30 x 3 um
     - 432.52 x 15.52
     - 4.559 pF
   * - letra_mim_tall
     - 1 x 12 of 3 x 30 um
     - 12.28 x 431.92
     - 2.279 pF
   * - letra_mim_odd
     - 5 x 3 of 7.335 x 3.005 um
     - 57.985 x 19.385
     - 708.5 fF

The first is sized like the regulator's compensation capacitor, and the second is a small square array.
The other five are the corners of the range.
letra_mim_least holds the most wiring of any size in the range and letra_mim_largest is the largest cell.
letra_mim_wide and letra_mim_tall put the long and the short unit side against the most and the fewest units.
letra_mim_odd has units on odd 5 nm steps and odd counts, so that the trunk sits off the middle.
Every listed cell passes DRC, LVS and extraction with ``parasitics = "rc"``.
The capacitances are those of the kit's units at tt, which the mim bench prints for its reference.

Bench
-----

The ``mim`` bench drives TOP of each extracted array with 1 V AC on a DC level of ``{vdd}`` and grounds BOT.
The reference beside it is one kit cap_mim_m3_1 of the drawn W and L with ``m`` equal to the number of active units.
Both currents are read at 1 MHz, each capacitance as C = -Im(I)/(2 pi f) (a source's current flows into its + node), and the deck prints

.. math::

   \mathrm{wiring\_pct} = 100 \, \frac{C_\mathrm{array} - C_\mathrm{units}}{C_\mathrm{units}}

once per cell.
Row mim_wiring holds every value to 5 % at most at tt, ss and ff.

The figure is the capacitance at the top plate with the bottom plate at AC ground.
It holds the wiring between the plates and from the top plate to the substrate.
The bottom plate's own capacitance to the substrate is shorted by the bench and is not in the figure.
Because the sheet runs under the dummies as well, it is far larger.
The extraction gives 64.1 fF (1.9 % of the units) on letra_mim_4x4_10 and 5.9 fF (7.4 %) on letra_mim_2x2_3.
BOT should therefore go to the stiffer of the two nodes it joins.

.. list-table:: wiring_pct, ``signoff run --only drc,lvs,pex,spec`` on a scratch configuration that includes the primitives' limits and lists every cell above with the mim bench generated from the cell list (parasitics rc)
   :header-rows: 1

   * - Cell
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - letra_mim_4x4_10
     - 0.824 %
     - 0.725 %
     - 0.943 %
   * - letra_mim_2x2_3
     - 3.119 %
     - 2.636 %
     - 3.725 %
   * - letra_mim_least
     - 3.865 %
     - 3.266 %
     - 4.617 %
   * - letra_mim_largest
     - 0.146 %
     - 0.074 %
     - 0.219 %
   * - letra_mim_wide
     - 1.700 %
     - 1.475 %
     - 1.975 %
   * - letra_mim_tall
     - 2.733 %
     - 2.372 %
     - 3.176 %
   * - letra_mim_odd
     - 1.855 %
     - 1.595 %
     - 2.177 %

With ``parasitics = "c"`` the figures are the same to six digits, because the series resistance is negligible at 1 MHz.
The extracted wiring does not change with the corner, while the units do, so ff with its low capacitor corner reads highest.
As a hand check at tt, the extracted netlist of letra_mim_4x4_10 holds 22.91 fF between the plates and 4.24 fF from TOP to the substrate, which is 0.824 % of 3296.7 fF.
letra_mim_2x2_3 holds 2.10 and 0.37 fF, which is 3.12 % of 79.38 fF.

``tests/test_mim_bench.py`` runs the generated deck on stand-ins of four kit units of 5 x 5 um each (212.2 fF at tt).
A stand-in with 5 fF between the plates reads 2.356 %, with 3 fF from TOP to ground 1.414 %, and with 20 fF from BOT to ground 0 %, each equal to the hand figure.
The test also holds the sense, so that wiring reads positive.

The deck is generated from ``letra/library/mim_array.toml`` and committed.
Run this from the project root after any change to the cell list::

   .venv/bin/python benches/mim_deck.py

``--cells`` takes other cell lists and ``--out`` another deck, both relative to the project root.
A cell list that is missing, empty or not valid TOML, a cell without a usable name, an unknown key, a cell of another generator, a w or l that is not positive, and columns or rows under 1 each stop the generator with an error naming the file and the cell, and leave the old deck as it was.

Second method
-------------

The kit's combined models, which signoff loads, give one unit as

.. math::

   C = c_a \, (w + \Delta w)(l + \Delta w)

with ``sw_cap_mim_ca`` = 2.0 fF/um² and ``sw_cap_mim_dw`` = 0.15 um at the nominal capacitor corner (``libs.tech/combined/continuous/models_capacitors.spice`` and ``parameters_cap_nom.spice`` under the kit).
Expanded, that is 2.0 fF/um² of area, 0.15 fF/um of perimeter and 0.045 fF for each unit.
The rescap files of the same model set also define ``camimc`` = 2.0 fF/um² and ``cpmimc`` = 0.19 fF/um, which the combined subcircuit does not use.

``tests/test_mim_bench.py`` draws each listed cell, runs an AC analysis of its schematic with the kit models from ``letra.corners.header`` (tt, 27 C), and compares the result with both hand figures.

.. list-table:: ``.venv/bin/python -m pytest -q -s tests/test_mim_bench.py -k schematic``, tt, 27 C
   :header-rows: 1

   * - Cell
     - Schematic in ngspice
     - By hand, c_a and Δw
     - By hand, camimc and cpmimc
   * - letra_mim_4x4_10
     - 3296.72 fF
     - 3296.72 fF
     - 3321.60 fF (+0.75 %)
   * - letra_mim_2x2_3
     - 79.38 fF
     - 79.38 fF
     - 81.12 fF (+2.2 %)

The test holds the schematic within 1 % of the first and 3 % of the second.
