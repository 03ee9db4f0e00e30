Primitive cells
===============

The primitives are drawn by our own generators in ``letra/cells/`` with klayout.db, and every build writes the GDS and the cell's SPICE schematic from the same sizes.
The cells that are signed off are listed by name in ``letra/library/*.toml`` and in ``signoff/primitives.toml``.
``make build`` writes them to ``build/gds/`` and ``build/spice/``, and ``signoff run signoff/primitives.toml`` takes every one through Magic DRC, LVS against its own schematic, extraction and the bench of its family (``mos``, ``pair``, ``mirror``, ``mim`` or ``ladder``).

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
     - met1 spine, right edge (also on met2, and on met3 where chosen)
     - every drain region
   * - G
     - met1 spine, left of the array
     - every gate bus
   * - S
     - met1 spine, left edge (also on met2, and on met3 where chosen)
     - every source region
   * - B
     - met1 spine, right of the array
     - every tap strip and every dummy

The cell list keys are ``device``, ``w`` and ``l`` in um, ``fingers`` per row, ``rows``, and optionally ``contact_columns`` and ``sd_height``.
``contact_columns`` sets how many licon columns each source and drain region holds, at the mcon pitch, so every licon has its own mcon.
``sd_height`` widens the source and drain regions above and below the gate, which keeps the drawn w at the gate and leaves room for more rows of cuts.
When neither is given, the generator chooses the contacts and the straps from the size (see Contacts and straps below).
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

The straps that the chooser sets are a met2 bus from the least that holds a via row up to 4 um, S and D spines from 1 to 4 um wide, and met3 over the buses and spines.

The kit models nfet_05v0_nvt only at the w/l pairs 0.42/0.9, 0.42/1, 0.7/0.9, 1/0.9, 1/2, 1/4, 1/8, 1/25, 10/0.9, 10/2 and 10/4, so no other pair is drawn.
The upper limits are our own choice.
They cover the regulator's pass array (about 200 fingers of 5 um) with room to spare and keep one cell's extraction short.

Positions are worked out from the lower-left edge, and wherever a length has to be halved (to centre cuts in a region, a stripe on its contacts or a poly pad on its gates) the lower half is taken on the grid.
An earlier version rounded such half-grid values to the nearest even grid point after the cell was moved, so a licon column could land 5 nm off its li when w or sd_height was an odd multiple of 5 nm (li.5).
Three more rules bound the drawing at the large end of the range.
The met2 buses of one row are each rounded down, so that 0.28 um (m2.3ab) stays between them when they are wider than 3 um.
The met1 stripes stop at 3 um wide, because a wider stripe would need m1.3ab to the G strap and the tap strips.
And the diffusion that a widened source or drain leaves standing between the gates is at least 0.29 um wide on thick oxide (diff/tap.14), and 0.33 um on thick NMOS, because Magic grows its hvntm implant 0.185 um around it and checks the result against hvntm.1 (0.7 um).

Contacts and straps
~~~~~~~~~~~~~~~~~~~

The wiring of an array costs drain current, and the ``mos`` bench measures that loss on the extracted cell against one kit device of the same total size at VDS 0.1 V and full gate drive.
The limit is 5 % at tt, ss and ff, and ff is nearly always the worst corner, because the channel is strongest there.
``letra.wiring`` predicts the loss from the drawn plan with Magic's own sheet and contact resistances (185 ohm for each licon on n diffusion, 585 ohm on p diffusion, 9.3 ohm per mcon, 4.5 ohm per via, 0.125 ohm/sq on met1 and met2 and 0.047 ohm/sq on met3) against the on-resistance of one kit finger.
That on-resistance comes from ``benches/channel_probe.py``, which runs every device type alone at VGS 1.8 V and VDS 0.1 V over a grid of w and l at the three corners and writes ``letra/data/channel.toml``.
The model adds the S and D nets in series, each made of the licon columns (a column further from the gate is reached through more diffusion), the diffusion from the gate edge to the first column, the met1 stripes, the vias, the met2 bus along the row (with met3 over it where chosen) and the spine that joins the rows.
A bus or spine collects currents along its length, so it enters as the resistance that dissipates the same power with the whole current.
Source resistance also lowers the gate drive, which the model counts as a factor of 1 + VDS / (VGS - VT) on the S net.

A widened region does not use its full height.
The licons above and below the gate are reached through diffusion along the column, which acts as a line with the diffusion in series and the licons as shunts, so only about a decay length of it carries current (0.46 um on n diffusion, where a licon and its mcon take 194 ohm at a 0.36 um pitch).
The model counts that carrying height in place of sd_height for the licons and for the spread into the region.

Magic joins each extracted device to its source and drain at one point of the terminal edge, so the current spreads from that point into the diffusion.
We add 0.045 squares of diffusion per terminal and finger for this spread.
The value was fitted on the five ``_largest`` arrays, where the other parts are small and the spread was the only part the model had missed.

When neither ``contact_columns`` nor ``sd_height`` is given, the chooser starts from one column and the least straps and takes, step by step, the change that buys the most loss per area: more contact columns (up to 8), a wider source and drain (in steps of 0.36 um up to w + 2 um), a wider met2 bus, or wider spines.
At each step it tries every larger value of each of them, because a first widening step can cost loss where the second gains.
It stops as soon as the predicted worst loss is at most 3.25 %, or when no step saves at least 0.1 points.
Where it stops above the target, it keeps the lowest loss it found, except for a size predicted above 7.8 % (the limit times the highest ratio of prediction to extraction), which fails anyway and gets the least area within 0.25 points or 5 % of that loss.
met3 over the buses and spines is tried only when met1 and met2 alone stay above the target, and taken when it saves at least 0.25 points or gives less area at no more loss, because it closes the cell to the user's met3 routing.
``met3 = false`` in the cell list keeps the chooser off met3 altogether.
The target sits under the 5 % limit by the lowest ratio of prediction to extraction seen while the chooser was set up (0.65).

Contacts given by hand are drawn with the least straps while the model puts them under 5 %, so a cell sized by hand keeps the area it was sized for.
Where the model puts them over, the contacts stay as given (one column, or sd_height w, for the one left out) and the chooser picks the straps.
Every crossing of a stripe and a bus holds as many vias as fit.
Taking S and D out at both ends of a long row is not drawn yet, so a long row still collects its current towards one spine.

The build prints one line for every array with the choice and its predicted worst loss, for example::

    built letra_mos_nfet_g5v0d10v5_most; marginal: chosen 6 column(s), sd_height 3 um, bus 3 um, spine 4 um, met3 over buses and spines: predicted wiring loss 3.83 % at ff is under 5 % by less than the model's error, so extraction decides

The line says how the prediction stands against the limit, because the model reads from 0.68 to 1.56 of the extracted figure.

.. list-table::
   :header-rows: 1

   * - Predicted worst loss
     - Build line
   * - up to 3.25 %
     - chosen (or contacts given by hand)
   * - 3.25 % to 5 %
     - marginal, extraction decides
   * - 5 % to 7.8 %
     - doubtful (a warning for contacts given by hand), extraction decides
   * - above 7.8 %
     - unreachable (a warning for contacts given by hand), drawn with the best choice found

Thin-oxide NMOS at short l often can't reach the limit.
Its channel at ff is only about 620 ohm um at l 0.15 um, so the licons and the diffusion around them alone take most of 5 %, and the wider the finger, the longer l must be.
By the model (``letra.wiring.choose`` at commit 214bb7b, l in 0.05 um steps, each a marginal prediction of 4.07 to 4.95 %), the shortest l that meets 5 % on nfet_01v8 is 0.5 um for four 1 um fingers, 0.7 um for two rows of four 2 um fingers, 1.2 um for two rows of eight 5 um fingers and 1.6 um for two rows of two 10 um fingers.
On pfet_01v8, whose channel is about six times as resistive, it is 0.15, 0.2, 0.3 and 0.4 um for the same sizes.
The single least nfet_01v8 finger (0.42/0.15) is the exception at the short end, where the model is least accurate: the chooser's choice extracts at 5.26 %, and the hand choice of ``letra_mos_nfet_01v8_min`` at 4.47 %.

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

``signoff/primitives.toml`` lists 65 cells, all extracted with resistance and capacitance.

- ``_min`` and ``_multi`` arrays of each device type, with contacts chosen by hand for the wiring loss.
- The 13 arrays and 3 ringed arrays of a draw of random sizes that the generator once drew with rule errors (rows 16 to 18 of ``doc/design_review.rst``). Their names give w and l in nm and the fingers and rows, as in ``letra_mos_nfet_01v8_w6245_l1205_12x2``.
- The corners of each device type's range: ``_least`` (least w and l), ``_largest`` (w 10 um, l 8 um or the longest bin at w 10 um, eight contact columns and sd_height w + 2 um by hand, two fingers in two rows), ``_odd`` (w and l odd multiples of 5 nm, and sd_height too where the chooser widens them, except nfet_05v0_nvt, which the kit models at no such w) and ``_most`` (32 fingers in 8 rows of w 1 um at least l). nfet_05v0_nvt also has ``_longest`` (1/25).
- One ringed array for each guard-ring variant: ptap around nfet_01v8 and nfet_g5v0d10v5, ntap around pfet_01v8 and pfet_g5v0d10v5, each around the least array (``_small``) and around two rows of six 4 um fingers (``_large``). The rings are signed off this way because LVS needs a device inside, and ``letra_ringed_pfet_g5v0d10v5`` keeps the contacts of the pass-array device.
- The ten sizes of a later draw whose wiring loss was over the limit with one contact column. Three of them had contacts given by hand, and those are listed as drawn and again with the contacts chosen (``_chosen``).

Contacts and straps are chosen from the size wherever the cell list gives neither ``contact_columns`` nor ``sd_height``, and ``doc/wiring_loss.rst`` names the choice of every cell.
The six rings on their own (``letra_ring_*`` in ``letra/library/guard_ring.toml``) are still built, and ``make check-layout`` checks them, but they are not in the sign-off.

In ``make signoff`` at commit dfdcf04 (after ``make build``), DRC, LVS and extraction passed on all 65 cells and both faults were caught by ``make check-layout``.
The wiring loss of every cell follows, and ``make wiring-loss`` writes the table and the plot again from the logs of the last sign-off.
Over the 65 cells the model's prediction was 0.68 to 1.56 of the extracted worst loss.

.. include:: wiring_loss.rst

.. figure:: wiring_loss.png

   Worst extracted wiring loss of every listed array against l, with the finger count in colour, from the same run (written by ``doc/wiring_plot.py``).

Twelve cells are above the limit, all at ff, and each is on ``signoff/pending`` with its best figure.
Seven are nfet_01v8 at short l or with wide fingers, where the licons alone take most of the limit: ``_least``, ``_odd`` and ``_most``, the ``_small`` and ``_large`` rings, ``w6245_l1205_12x2`` and ``w2900_l805_3x3_chosen``.
For the least finger the hand choice of ``letra_mos_nfet_01v8_min`` meets the limit, and for ``w2900_l805_3x3_chosen`` the chooser's choice kept at the drawn w does (4.80 %), so those two are misses of the model rather than of the layout.
Three are the hand choices of the draw as drawn (``w8745_l3735_9x3``, ``w2900_l805_3x3`` and ``nfet_05v0_nvt_w10000_l900_4x3``), and the ``_chosen`` twin of the first meets the limit.
``letra_mos_nfet_05v0_nvt_w10000_l900_4x3_chosen`` and the ``_large`` ring around pfet_01v8 are the others.
For each of them ``review/wiring_attempts.py`` draws four attempts (the chooser as the build runs it, the chooser aiming at 2.5 %, the chooser with the source and drain kept at w, and every strap at its most) and takes them through the same bench.
``review/wiring_attempts.py write``, then ``signoff run build/attempts/attempts.toml``, then ``review/wiring_attempts.py read`` make the table again.
The attempts were run at commit f3a56d0. Each gives its straps whole, so the later change to contacts given by hand does not touch them.

.. include:: wiring_attempts.rst

Pairs, mirrors, capacitors, ladders and the pnp
-----------------------------------------------

The other five generators have notes of their own, with their layouts, ports, ranges and figures: ``doc/pair.rst`` (common-centroid pairs), ``doc/mirror.rst`` (self-cascode mirrors), ``doc/mim.rst`` (MiM capacitor arrays), ``doc/res_ladder.rst`` (poly resistor ladders) and ``doc/pnp.rst``.
Each lists its range corners in ``signoff/primitives.toml`` beside the sizes that the regulator uses, such as the error amplifier's input pair and its 750-unit feedback ladder.
The pairs and mirrors sit in a closed guard ring of their body type like the ringed arrays, and ``make check-layout`` names each as a pair or a mirror.
``make characterise`` prints a fixed-seed Monte Carlo of 30 samples at tt of the offset of the pairs in ``letra/library/diff_pair.toml`` and the ratio of the mirrors in ``letra/library/cascode_mirror.toml``, each against the kit's mismatch coefficient by hand, and fails where the two differ by more than a factor of 1.5. ``make characterise-all`` does the same for the range corners too.

In ``signoff run signoff/primitives.toml`` at commit fc06689 (after ``make build``), DRC, LVS and extraction passed on all 115 listed cells, the pair_offset, mirror_error, mim_wiring and ladder_ratio rows passed on every cell of their families at tt, ss and ff, and both faults were caught by ``make check-layout``. mos_wiring_loss stays open as below. The run took 278 s on 8 cores while other work shared the machine.

Random sizes
------------

``review/draw_sizes.py SEED`` draws 60 sizes over the accepted range (half of them in their rings), with each end of every parameter taken exactly about one time in seven, and writes a cell list and a sign-off configuration under ``build/draw/SEED/``.
Most of the sizes give their contacts by hand, and with ``--chooser`` the same sizes leave every choice to the generator (under ``build/draw/SEEDc/``).
They are built with ``python -m letra.build --library build/draw/SEED/library --out build/draw/SEED`` and checked with ``signoff run build/draw/SEED/draw.toml --only drc,lvs``.
Seeds 1, 2 and 3 were run on the generators of commit c33cce4, and all 180 cells passed DRC and LVS.
On the generators of commit dfdcf04 the same seeds were run both ways, and all 360 cells passed DRC and LVS.
``review/draw_summary.py 1 2 3 1c 2c 3c`` wrote the counts in ``doc/draws.txt`` from those runs.
90 of the cells carry met3 over their buses and spines.
The build called 20 of the sizes unreachable (17 of them with the choice left to the generator) and warned on 55 random hand choices that the model puts over the limit.
This is not part of CI.

Checks of our own
-----------------

``make check-layout`` runs ``letra.layout_check`` on every built GDS.
It finds gates, taps and rings in the drawn layers and requires every gate to sit inside a closed tap ring (except in the bare arrays), the outermost gate at each end of every row to be a dummy tied to a tap of its body type, and every tap inside a ring to be joined to that ring.
The gates that one ring holds are taken as one structure.
Their real fingers are sorted into devices by the net of the gate and the nets of the diffusion on either side, so the check can tell an array (one device), a mirror (two or more devices on one gate net) and a pair (two devices on their own gates that share one diffusion net) without reading cell names.
With ``--expect pair`` a pair must be two equal devices on one centroid, and with ``--expect mirror`` the devices of a mirror that share a gate net and a row must share their x centroid.
Where arrays are placed side by side in one row, each run of diffusion between the spines needs its own dummies at both ends.
It prints one line for every structure with its verdict, for example ``pair: 2 device(s) of 8 + 8 finger(s) and 8 dummy finger(s) in 2 row(s) inside the tap ring at ...: pass``.
The pairs are checked with ``--expect pair`` and the mirrors with ``--expect mirror``, which fail a cell that holds no such structure.
The MiM arrays, the ladders and the pnps are checked with ``--passive``, which fails any MOS gate in them and requires every tap to be a closed, contacted ring.
``make check-original`` runs ``letra.original``, which compares our cells with the kit's sky130_fd_pr and sky130_fd_sc_hd cells to show that none was copied, because signoff runs its own originality check only for cell libraries.
