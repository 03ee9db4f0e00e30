Poly resistor ladder
====================

``letra.cells.res_ladder`` draws a string of identical res_high_po units in series, folded into rows, with taps on met1 and a ptap ring around the array for the resistor bodies.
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
One rectangle each of rpm and npc covers the whole array with the rpm.3 and rpm.5 enclosures.
Magic recognises a unit as ``sky130_fd_pr__res_high_po_<w>`` only where poly, poly_res, rpm, psdm and npc all overlap.

Body ring
---------

A closed ptap ring from ``letra.cells.guard_ring.ring`` surrounds the array, contacted all round on licon, li, mcon and met1, and is the body port B.
Its tap keeps poly.9 (0.48 um) from the poly of every unit, heads included, because Magic treats the heads as resistor contact and checks poly.9 from them to any diffusion.
Neither the kit's KLayout deck nor Magic's rules space a tap from rpm or npc, and rpm.6 applies to nsdm only, so poly.9 sets the clearance.
At that clearance the ring's psdm, which reaches 0.125 um past the tap's inner edge, would stand 0.245 um from a psdm drawn with the rpm.4 enclosure round the array, which is under psdm.1 (0.38 um).
We therefore draw psdm over the whole opening of the ring, so the array and the ring sit in one psdm shape.
The ring is 0.41 um wide, and the cell's outline is the ring's psdm, with its lower left corner at (0, 0).
The array's poly starts 1.015 um inside the outline on every side.

In the schematic every unit and every dummy has its body on B.
Magic extracts the bodies on the substrate under the array, which the ring ties to B, and in the ``rc`` extraction of the listed cells every one of the 1,167 resistors has its body on the B net.
signoff's LVS does not compare resistor bodies, so that count comes from the extracted netlists.
LVS does match B as a port, and ``python -m letra.layout_check --passive`` on the built GDS finds the ring closed on tap, li and met1.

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
   * - B
     - the body of every unit and dummy
     - the middle of the bottom side of the ring

The subcircuit lists BOT, TOP, the taps in increasing order, and B last, for example ``.subckt letra_ladder_small BOT TOP T4 T8 T12 B``.
Taps are labelled where they are, inside the array, and not brought to the edge of the cell, so a block that uses the cell reaches them from above.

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
   * - outline
     - no side over 500 um, ring included
     - our limit on the extraction time of the body ring

A size outside the range is refused with an error that names the rule or the range.

The outline limit comes from Magic's resistance extraction, which grows much faster than the length of the body ring.
A ring drawn alone around an opening 5 um wide took 3.7 s at 500 um tall and 17.3 s at 1000 um, and 40 rows of one unit of w 1.41 um and l 12.5 um (687 um tall) took 27.6 s against 0.51 s for the same ladder with the ring left out, each run in Magic with the script that signoff writes for ``parasitics = "rc"``.
A ladder of 132 rows of one unit, 2264 um tall, had not finished after 12 minutes.
Without the limit, a ladder of 2000 units of w 5.73 um and l 20 um would be about 567 um square, and rows of one unit would reach 49 mm.

Besides the regulator's ladder and two small ones, the cell list holds three corners of the range, so that signoff draws them on every run.

.. list-table::
   :header-rows: 1

   * - Cell
     - w, l
     - Units, row
     - Corner
   * - letra_ladder_least
     - 0.35 um, 0.51 um
     - 257 in rows of 255
     - least w and l, the longest row, and a last row of two units
   * - letra_ladder_wide
     - 5.73 um, 0.51 um
     - 27 in rows of 9
     - widest w at the least l and its least row, where the turns move the taps most
   * - letra_ladder_long
     - 0.35 um, 20 um
     - 3 in rows of 1
     - longest l, one unit to a row

The largest count and the outline limit are not listed, to keep the run short.
In the scratch run below their extraction took 35 s (2000 units) and 34 to 47 s (500 um sides), against 7 s for the regulator's ladder.
The tests draw both, and the scratch run checked them.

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
A tap below the first turn is off by the turns' share of the total resistance, which grows with the number of rows towards one turn in every row of units.
The worst case is therefore a ladder of many rows of the least row, at l 0.51 um and ff (-40 C).

The table gives the worst tap at ff of such ladders, extracted with ``rc``.
The figures at the least row come from the scratch run of the range below, with the body ring.
Those of shorter rows come from ``signoff sim`` of the ladder bench on scratch cells drawn before the ring was added.
The ring carries no current, so it does not move the ratios.

.. list-table::
   :header-rows: 1

   * - w
     - Least row
     - Worst tap at the least row
     - Shorter rows
   * - 0.35 um
     - 1
     - 106.5 ppm (9 units)
     -
   * - 0.69 um
     - 1
     - 91.8 ppm (9 units)
     -
   * - 1.41 um
     - 1
     - 10.0 ppm (9 units)
     -
   * - 2.85 um
     - 3
     - 162.3 ppm (61 units)
     - 545 ppm with rows of 1
   * - 5.73 um
     - 9
     - 453.9 ppm (261 units)
     - 562 ppm with rows of 7, 1342 ppm with rows of 3

letra_ladder_wide, with 3 rows of 9, reads 314.3 ppm at T8 at ff, and 261 units in 29 rows of 9 read 453.9 ppm at T8.
Going from 2 turns in 27 units to 28 turns in 261 units raised the error by the same factor of 1.45 as the turns' share.
That share approaches one turn in 9 units, so by the same scaling a ladder of this width should stay under about 470 ppm (314.3 ppm times 27/18).

Ladder bench
------------

``benches/ladder.sp`` is generated from ``letra/library/res_ladder.toml`` and committed:

.. code-block:: text

   .venv/bin/python benches/ladder_deck.py

For every listed cell the deck ties BOT and B to 0 and drives TOP from its own source at ``{vdd}``.
One operating point is run, and for every tap the control block echoes a line with the ratio and the signed error, then the magnitude as ``tap_error_ppm``:

.. math::

   \mathrm{tap\_error\_ppm} = 10^6 \left| \frac{V(T_k) / V(\mathrm{TOP}) - k/\mathrm{count}}{k/\mathrm{count}} \right|

V(TOP) is read at the cell's port, which the source drives straight, so it is the source voltage.
The row ladder_ratio holds every value to 1000 ppm at most at tt (27 C), ss (125 C) and ff (-40 C).
The figures are so far below the limit that signoff takes them for a missing unit prefix, so the bench is listed with ``as_printed = ["tap_error_ppm"]``.

Worst tap of each listed cell on the ``rc`` extraction, from ``signoff run build/h_ladder2/h_ladder2.toml --only drc,lvs,pex,spec``, a scratch configuration with the six listed cells and the committed deck.
DRC, LVS and extraction passed on all six.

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
     - 0.47 ppm (T258)
     - 0.40 ppm (T258)
     - 0.37 ppm (T258)
   * - letra_ladder_least
     - 257, T1 T128 T254 T255 T256
     - 18.1 ppm (T1)
     - 16.0 ppm (T1)
     - 20.5 ppm (T1)
   * - letra_ladder_wide
     - 27, T1 T2 T8 T9 T10 T17 T18 T26
     - 269.6 ppm (T8)
     - 233.1 ppm (T8)
     - 314.3 ppm (T8)
   * - letra_ladder_long
     - 3, T1 T2
     - 2.9 ppm (T1)
     - 2.5 ppm (T1)
     - 3.4 ppm (T1)

A scratch run of 24 further sizes, ``signoff run`` with ``--only drc,lvs,pex,spec`` on its own cell list and deck, passed DRC, LVS and extraction on all of them, and its bench met the row at every corner.
The sizes were:

* the least row of every width at l 0.51 um (9 units in rows of 1 for w 0.35, 0.69 and 1.41 um, 61 units in rows of 3 for w 2.85 um, 261 units in rows of 9 for w 5.73 um),
* w 5.73 um at l 20 um, in 2 units and in 19 units in rows of 9, and 1 unit at l 0.51 um (DRC, LVS and extraction only, as it has no tap),
* w 0.35 um in 300 units in rows of 255, in 2000 units at l 1 um, and in 2 units at l 20 um,
* the outline limit, 30 rows of one unit of w 0.35 um and l 11.975 um (4.04 by 500 um), 155 units of w 5.73 um and l 0.51 um in rows of 77 (492.14 by 17 um), and 1500 units of w 5.73 um and l 20 um (492.14 by 494.35 um),
* ten sizes drawn at random inside the range with a fixed seed.

The worst tap was 453.9 ppm at ff (261 units of w 5.73 um in rows of 9).
With several cells extracted at once, extraction took 47 s for the 1500 units of w 5.73 um, 35 s for the 2000 units of w 0.35 um, 34 s for the cell 500 um tall and 22 s for 385 units of w 2.85 um (91 by 389 um), and 16 s or less for every other size.

The 750-unit ladder
-------------------

letra_ladder_ldo is the regulator's ladder with the taps of ``ldo/sizes.toml``, counted from GND as BOT.
It is 11 rows of 71 units, 62.14 by 63.59 um (3951.5 um²) with its ring.
``python -m letra.build`` on a cell list holding it alone takes 0.34 s (0.17 s in the generator), and its GDS is 1,035,820 bytes.
``signoff run`` with ``--only drc,lvs,pex`` on it alone passed in 8.1 s (DRC 5 s, LVS 2 s, extraction 7 s), so it is listed.
Its bench adds about 14 s to each corner's run of the ladder deck (15.6 s against 1.5 s for the other five listed cells, ngspice on the deck that ``signoff sim build/h_ladder2/h_ladder2.toml ladder --corner tt`` wrote).

Second method
-------------

The schematic of letra_ladder_small (16 units, w 0.35 um, l 1 um), simulated with ngspice at tt, 27 C under ``letra.corners.header`` with BOT and B at 0, has a total resistance of 31332.1 ohm and a ratio at T4 of 0.25 to the six digits that ngspice prints.
By hand, the res_high_po subcircuit of the kit's continuous resistor models (rhead_ps 345.83 ohm, rsh 325 ohm at the nominal corner, tc1 0.514e-3) gives for one unit

.. math::

   w_\mathrm{eff} = 0.35 - 0.001 - 0.0672 \, (0.69 - 0.35) = 0.3262\ \mu\mathrm{m}

   R_\mathrm{head} = \frac{345.83}{w_\mathrm{eff} + 0.1558} = 717.6\ \Omega

   R_\mathrm{body} = 325 \, \frac{l + 0.247}{w_\mathrm{eff}} \, (1 - 3 \cdot 0.514 \times 10^{-3}) = 1240.7\ \Omega

so 1958.3 ohm a unit and 31332 ohm for the ladder, and T4 at 4/16 = 0.25.
Our own probes in ``letra/data/devices.toml`` fit a sheet of 348.2 ohm per square of drawn width and a head of 963.4 ohm at tt, 27 C, which also gives 1958.3 ohm for l 1 um.
Their head is larger because it takes in the 0.247 um that the model adds to the body length.
``tests/test_ladder_bench.py`` repeats this comparison to 2 %, and checks the bench on two stand-in ladders of eight kit units with their bodies on B, where a unit 3 drawn 0.2 um longer reads -12542.6, +12542.6 and +4180.9 ppm at T2, T4 and T6 against -12542.2, +12542.2 and +4180.7 ppm by hand.
