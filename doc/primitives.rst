Primitive cells
===============

The primitives are drawn by our own generators in ``letra/cells/`` with klayout.db, and every build writes the GDS and the cell's SPICE schematic from the same sizes.
The cells that are signed off are listed by name in ``letra/library/*.toml`` and in ``signoff/primitives.toml``.
``make build`` writes them to ``build/gds/`` and ``build/spice/``, and ``signoff run signoff/primitives.toml`` takes every one through Magic DRC, LVS against its own schematic, extraction and the ``mos`` bench.

MOS finger arrays
-----------------

``letra.cells.mos_array`` draws a finger array of one of five kit devices: nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5 and nfet_05v0_nvt.
Fingers run vertically and share their source and drain regions, so a row of n fingers has n + 1 contacted regions, alternately S and D.
Each row has a dummy finger at both ends on its own diffusion island, whose gate, source and drain are tied on li to the body tap strip below it.
A tap strip runs under every row and over the last one, so each row sits between two strips of its body type.
Thick-oxide devices get the hvi marker and the thick-oxide spacings, and nfet_05v0_nvt gets lvtn.

The terminals come out on four vertical met1 spines, S on the left, then G, and B and D on the right.
S and D also run on met2, and a met2 bus along the bottom of each row collects the S regions while one along the top collects the D regions.
The gates of a row are joined by a poly bus above the row, contacted along its whole length.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - D
     - met1 spine, right edge (also on met2)
     - every drain region
   * - G
     - met1 spine, left of the array
     - every gate bus
   * - S
     - met1 spine, left edge (also on met2)
     - every source region
   * - B
     - met1 spine, right of the array
     - every tap strip and every dummy

The cell list keys are ``device``, ``w`` and ``l`` in um, ``fingers`` per row, ``rows``, ``contact_columns`` and ``sd_height``.
``contact_columns`` sets how many licon columns each source and drain region holds, at the mcon pitch, so every licon has its own mcon.
``sd_height`` widens the source and drain regions of a one-finger array above and below the gate, which keeps the drawn w at the gate and leaves room for more rows of cuts.
The generator accepts the sizes in the table below, and it draws every one of them clean in the kit's KLayout deck and in Magic's full rules.
Lengths are on the 5 nm grid, and ``sd_height`` must exceed ``w`` by a whole number of 10 nm steps, because the widening is split evenly above and below the gate.
A size outside the range is refused before anything is drawn, with an error that names the kit rule (for example difftap.2) or the accepted range of mos_array.

.. list-table::
   :header-rows: 1

   * - Device
     - w (um)
     - l (um)
     - Fingers per row
     - Rows
     - Contact columns
     - sd_height (um)
   * - nfet_01v8, pfet_01v8
     - 0.42 (difftap.2) to 10
     - 0.15 (poly.1a) to 8
     - 1 to 32
     - 1 to 8
     - 1 to 8
     - w to w + 2
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 (difftap.2) to 10
     - 0.5 (poly.1b) to 8
     - 1 to 32
     - 1 to 8
     - 1 to 8
     - w to w + 2
   * - nfet_05v0_nvt
     - 0.42, 0.7, 1 or 10
     - the kit's bins at that w, 0.9 to 25
     - 1 to 32
     - 1 to 8
     - 1 to 8
     - w to w + 2

The kit models nfet_05v0_nvt only at the w/l pairs 0.42/0.9, 0.42/1, 0.7/0.9, 1/0.9, 1/2, 1/4, 1/8, 1/25, 10/0.9, 10/2 and 10/4, so no other pair is drawn.
The upper limits are our own choice.
They cover the regulator's pass array (about 200 fingers of 5 um) with room to spare and keep one cell's extraction short.

Positions are worked out from the lower-left edge, and wherever a length has to be halved (to centre cuts in a region, a stripe on its contacts or a poly pad on its gates) the lower half is taken on the grid.
An earlier version rounded such half-grid values to the nearest even grid point after the cell was moved, so a licon column could land 5 nm off its li when w or sd_height was an odd multiple of 5 nm (li.5).
Three more rules bound the drawing at the large end of the range.
The met2 buses of one row are each rounded down, so that 0.28 um (m2.3ab) stays between them when they are wider than 3 um.
The met1 stripes stop at 3 um wide, because a wider stripe would need m1.3ab to the G strap and the tap strips.
And the diffusion that a widened source or drain leaves standing between the gates is at least 0.29 um wide on thick oxide (diff/tap.14), and 0.33 um on thick NMOS, because Magic grows its hvntm implant 0.185 um around it and checks the result against hvntm.1 (0.7 um).

Contact resistance decides how an array is contacted.
Magic's extraction charges 185 ohm for each licon on n diffusion and 585 ohm on p diffusion, which is as much as the channel of a minimum thin-oxide device at full gate drive.
Extra columns cut this resistance, but beyond about five columns the diffusion and li between them take over.
Long arrays therefore need a longer l as well, and the multi-finger cells below use the shortest l at which the wiring loss stays near 4 % at ff.

Guard rings
-----------

``letra.cells.guard_ring`` draws a closed ptap or ntap ring, contacted all round on tap, li and met1, either around a given opening or around a cell.
Its port B is labelled on met1 of the bottom side.
An ntap ring carries its own nwell, and a thick ring the hvi marker and the thick-oxide spacings.

``letra.cells.ringed_array`` places one MOS array inside the ring of its body type and joins B to the ring with a straight met1 bridge.
LVS can't see this bridge, because Magic joins the ring and the array's taps through the well or the substrate anyway.
``make check-layout`` therefore requires every tap inside a ring to be joined to it on li and metal.

Signed-off cells
----------------

``signoff/primitives.toml`` lists 56 cells, all extracted with resistance and capacitance.

- ``_min`` and ``_multi`` arrays of each device type, with contacts chosen by hand for the wiring loss.
- The 13 arrays and 3 ringed arrays of a draw of random sizes that the generator once drew with rule errors (rows 16 to 18 of ``doc/design_review.rst``). Their names give w and l in nm and the fingers and rows, as in ``letra_mos_nfet_01v8_w6245_l1205_12x2``.
- The corners of each device type's range with default contacts: ``_least`` (least w and l), ``_largest`` (w 10 um, l 8 um or the longest bin at w 10 um, eight contact columns and sd_height w + 2 um, two fingers in two rows), ``_odd`` (w, l and sd_height odd multiples of 5 nm, except nfet_05v0_nvt, which the kit models at no such w) and ``_most`` (32 fingers in 8 rows of w 1 um at least l). nfet_05v0_nvt also has ``_longest`` (1/25).
- One ringed array for each guard-ring variant: ptap around nfet_01v8 and nfet_g5v0d10v5, ntap around pfet_01v8 and pfet_g5v0d10v5, each around the least array (``_small``) and around two rows of six 4 um fingers (``_large``). The rings are signed off this way because LVS needs a device inside, and ``letra_ringed_pfet_g5v0d10v5`` keeps the contacts of the pass-array device.

The six rings on their own (``letra_ring_*`` in ``letra/library/guard_ring.toml``) are still built, and ``make check-layout`` checks them, but they are not in the sign-off.

In ``make signoff`` at commit 90d9c0a (after ``make build``), DRC, LVS and extraction passed on all 56 cells and both faults were caught by ``make check-layout``.
The wiring loss of every cell follows.
22 cells are above the limit, all at ff, and each is on ``signoff/pending`` with its worst figure until contacts and straps are chosen from the size.

.. include:: wiring_loss.rst

Random sizes
------------

``review/draw_sizes.py SEED`` draws 60 sizes over the accepted range (half of them in their rings), with each end of every parameter taken exactly about one time in seven, and writes a cell list and a sign-off configuration under ``build/draw/SEED/``.
They are built with ``python -m letra.build --library build/draw/SEED/library --out build/draw/SEED`` and checked with ``signoff run build/draw/SEED/draw.toml --only drc,lvs``.
Seeds 1, 2 and 3 were run on the generators of commit c33cce4, and all 180 cells passed DRC and LVS.
This is not part of CI.

Checks of our own
-----------------

``make check-layout`` runs ``letra.layout_check`` on every built GDS.
It finds gates, taps and rings in the drawn layers and requires every gate to sit inside a closed tap ring (except in the bare arrays), the outermost gate at each end of every row to be a dummy tied to a tap of its body type, and every tap inside a ring to be joined to that ring.
``make check-original`` runs ``letra.original``, which compares our cells with the kit's sky130_fd_pr and sky130_fd_sc_hd cells to show that none was copied, because signoff runs its own originality check only for cell libraries.
