Poly resistor ladder
====================

``letra.cells.res_ladder`` draws a string of identical res_high_po units in series, folded into rows, with taps on met1.
It carries the feedback ladder of letra_ldo, which is 750 units of w 0.35 um and l 1 um with two windows of 16 taps.

Each unit is a straight poly strip.
The body is covered by the poly resistor marker (poly_res, 66/13) and is exactly l long, and a head of 2.08 um of plain poly follows at each end.
Magic reads the head as its resistor contact (xpc) starting 0.08 um inside the marker, and that contact must reach 2.16 um beyond the body, which sets the head length.
Each head holds licon slots of 0.19 by 2.0 um (licon.1b, licon.1c) starting at the marker edge, one slot for w up to 0.69 um and more at a spacing of 0.52 um on wider units.
li covers the head, a column of mcons sits on it, and met1 covers the li.

The units stand side by side, poly.9 (0.48 um) apart, and adjacent heads are joined on met1.
A row of units runs up, down, up and so on, so every full row holds an odd number of units and ends at a top head.
The next row sits poly.9 above, runs the other way, and starts with a met1 strap from that top head into the bottom head directly above it.
The last row may be shorter, and a ladder that fits in one row may have any number of units.
Unless ``row`` is given, the generator picks the odd row length that makes the array closest to square, but no shorter than the least row of the width (see below).

Every row has one dummy unit at each end, drawn like the others.
Both heads of a dummy are strapped together on met1 over its body and joined to the free head of the real unit next to it, so a dummy carries no current and LVS drops it as shorted.
One rectangle each of rpm, psdm and npc covers the whole array with the rpm.3, rpm.4 and rpm.5 enclosures, and the rpm sets the cell's outline with its lower left corner at (0, 0).
Magic recognises a unit as ``sky130_fd_pr__res_high_po_<w>`` only where poly, poly_res, rpm, psdm and npc all overlap.

Ports
-----

All ports are labelled on met1.

.. list-table::
   :header-rows: 1

   * - Port
     - Node
     - Label on
   * - BOT
     - below unit 1
     - the middle of the met1 bridge from unit 1 to its dummy
   * - TOP
     - after the last unit
     - the middle of the met1 bridge from the last unit to its dummy
   * - T\ *k*
     - between unit *k* and unit *k* + 1, counted from BOT
     - the met1 join between the two heads

Taps are labelled where they are, inside the array, and not brought to the edge of the cell, so a block that uses the cell reaches them from above.

The substrate terminal of every unit is the subcircuit's inner net ``sub``, because the cell has no substrate tap.
Magic extracts it as the untied substrate, and LVS matches the two.

Range
-----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Accepted
     - Set by
   * - ``w``
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     - the widths that the kit models
   * - ``l``
     - 0.51 to 20 um, on the 0.005 um grid
     - P+poly.1a (Magic's xhrpoly width of 0.35 um on the body less 0.08 um at each end), and our limit on the cell size
   * - ``count``
     - 1 to 2000
     - our limit on the cell size
   * - ``taps``
     - strictly increasing, each from 1 to count - 1
     - the inner nodes
   * - ``row``
     - count (one row), or odd from the least row of the width up to 255 and under count
     - the fold, the tap ratios and our limit on the cell's width

A size outside the range is refused with an error that names the rule or the range.

Tap ratios
----------

Each unit's kit model already includes its own head resistance, and Magic extracts each unit as one kit device with l equal to the marker length.
The ratio at a tap is therefore k/count exactly as long as every unit sees the same heads, contacts and met1.
The heads and contacts are the same everywhere, so only met1 can differ.

Between two inner taps a unit sees half a join at each end, because a tap label sits in the middle of its join.
The end units must see the same, so BOT and TOP are not labelled on the head itself but in the middle of the bridge that joins the end unit to its dummy, which has the shape of a join.
With the ports on the heads, one row of nine units of w 5.73 um and l 0.51 um read 1651 ppm at T1 at ff, and with the ports on the bridges it reads under 0.001 ppm.
A dummy joined to a real node carries no current, so it adds capacitance there but does not move any ratio.

The turn between rows is a vertical strap, which is not the same resistance as a join.
On narrow units the difference is small against the unit (1958 ohm for w 0.35 um and l 1 um), but on wide, short units it moves the taps below the first turn.
We therefore keep rows of wide units long, so that each turn is shared among more units.
The figures in this section come from ``signoff sim`` of the ladder bench on scratch cells at ff (-40 C), extracted with ``rc``, at l 0.51 um, the worst case.

.. list-table::
   :header-rows: 1

   * - w
     - Least row
     - Worst tap seen
   * - 0.35, 0.69, 1.41 um
     - 1
     - 130 ppm, rows of 1 unit of w 0.35 um
   * - 2.85 um
     - 3
     - 177 ppm with rows of 3 (545 ppm with rows of 1)
   * - 5.73 um
     - 9
     - 422 ppm with rows of 9 (562 with rows of 7, 1342 with rows of 3)

Ladder bench
------------

``benches/ladder.sp`` is generated from ``letra/library/res_ladder.toml`` and committed:

.. code-block:: text

   .venv/bin/python benches/ladder_deck.py

For every listed cell the deck ties BOT to 0 and drives TOP from its own source at ``{vdd}``.
One operating point is run, and for every tap the control block echoes a line with the ratio and the signed error, then the magnitude as ``tap_error_ppm``:

.. math::

   \mathrm{tap\_error\_ppm} = 10^6 \left| \frac{V(T_k) / V(\mathrm{TOP}) - k/\mathrm{count}}{k/\mathrm{count}} \right|

V(TOP) is read at the cell's port, which the source drives straight, so it is the source voltage.
The row ladder_ratio holds every value to 1000 ppm at most at tt (27 C), ss (125 C) and ff (-40 C).
The figures are so far below the limit that signoff takes them for a missing unit prefix, so the bench is listed with ``as_printed = ["tap_error_ppm"]``.

Worst tap of each cell on the ``rc`` extraction, from ``signoff run build/h_ladder/h_ladder.toml --only drc,lvs,pex,spec`` with the three listed cells.
With ``parasitics = "c"`` every tap reads under 0.001 ppm, so the figures below come from the extracted wiring alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units, taps
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - letra_ladder_small
     - 16, T4 T8 T12
     - 13.2 ppm (T8)
     - 11.6 ppm (T8)
     - 15.1 ppm (T8)
   * - letra_ladder_window
     - 64, T21 to T28
     - 4.6 ppm (T21)
     - 4.1 ppm (T21)
     - 5.3 ppm (T21)
   * - letra_ladder_ldo
     - 750, T243 to T258 and odd T361 to T391
     - 0.50 ppm (T258)
     - 0.44 ppm (T258)
     - 0.40 ppm (T258)

A scratch run of 24 further sizes (14 drawn at random inside the range, the rest at its corners: every width, l of 0.51 and 20 um, rows of 1, the least row and 255, up to 2000 units) passed DRC, LVS and extraction, and the bench read 422 ppm at worst (ff, 60 units of w 5.73 um and l 0.51 um in rows of 9).

The 750-unit ladder
-------------------

letra_ladder_ldo is the regulator's ladder with the taps of ``ldo/sizes.toml``, counted from GND as BOT.
It is 11 rows of 71 units, 60.51 by 61.96 um (3749 um²).
``python -m letra.build`` on a cell list holding it alone takes 0.31 s (0.16 s in the generator), and its GDS is 943,942 bytes.
``signoff run build/h_ladder/h_ladder.toml --only drc,lvs,pex`` on it alone passed in 6.0 s (DRC 3 s, LVS 1 s, extraction 6 s), so it is listed.
Its bench adds about 12.5 s to each corner's run of the ladder deck (15.2 s against 2.6 s for the two smaller cells at tt, ``signoff sim ... ladder --corner tt``).

Second method
-------------

The schematic of letra_ladder_small (16 units, w 0.35 um, l 1 um), simulated with ngspice at tt, 27 C under ``letra.corners.header``, has a total resistance of 31332.2 ohm and a ratio of 0.249999 at T4.
By hand, the res_high_po subcircuit of the kit's continuous resistor models (rhead_ps 345.83 ohm, rsh 325 ohm at the nominal corner, tc1 0.514e-3) gives for one unit

.. math::

   w_\mathrm{eff} = 0.35 - 0.001 - 0.0672 \, (0.69 - 0.35) = 0.3262\ \mu\mathrm{m}

   R_\mathrm{head} = \frac{345.83}{w_\mathrm{eff} + 0.1558} = 717.6\ \Omega

   R_\mathrm{body} = 325 \, \frac{l + 0.247}{w_\mathrm{eff}} \, (1 - 3 \cdot 0.514 \times 10^{-3}) = 1240.7\ \Omega

so 1958.3 ohm a unit and 31332 ohm for the ladder, and T4 at 4/16 = 0.25.
Our own probes in ``letra/data/devices.toml`` fit a sheet of 348.2 ohm per square of drawn width and a head of 963.4 ohm at tt, 27 C, which also gives 1958.3 ohm for l 1 um.
Their head is larger because it takes in the 0.247 um that the model adds to the body length.
``tests/test_ladder_bench.py`` repeats this comparison to 2 %, and checks the bench on two stand-in ladders of eight kit units, where a unit 3 drawn 0.2 um long reads -12542.6, +12542.6 and +4180.9 ppm at T2, T4 and T6 against -12542.2, +12542.2 and +4180.7 ppm by hand.
