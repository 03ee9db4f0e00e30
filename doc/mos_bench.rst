MOS bench
=========

The ``mos`` bench measures how much drain current a drawn MOS finger array loses to its own source and drain straps.
For every mos_array cell it compares the extracted array with one kit device of the same total size in the same deck, with the gate fully on and VDS at 0.1 V, and prints

.. math::

   \mathrm{wiring\_loss\_pct} = 100 \, \frac{I_\mathrm{ref} - I_\mathrm{array}}{I_\mathrm{ref}}

once per cell.
Row mos_wiring_loss of ``signoff/primitives.limits.toml`` holds every value to 5 % at most, at tt, ss and ff.

We bias at VDS = 0.1 V because that is where the straps matter most.
In deep triode a wide array has an on-resistance of a few tens of ohms, so every ohm of met1 in series with it shows up almost one for one in the current.
The pass array of letra_ldo works in this region at dropout.

Deck
----

``benches/mos.sp`` is generated from the cell lists ``letra/library/mos_array.toml`` and ``letra/library/ringed_array.toml`` and committed, so the array in its ring is measured as well.
Its first line is the title, and its second says that it is generated and by what.
signoff supplies the models, the corner, ``{vdd}`` and the extracted netlist of every cell, so the deck holds neither models nor subcircuits.

Each cell N gets four elements, and a shared source ``vtop`` holds node ``top`` at VDD.

.. list-table::
   :header-rows: 1

   * - Element
     - NMOS cell
     - PMOS cell
   * - ``xarrayN`` (the cell, ports D G S B)
     - D at ``daN``, G at ``top``, S and B at 0
     - D at ``daN``, G at 0, S and B at ``top``
   * - ``varrayN``
     - ``daN`` at ``{vds}``
     - ``daN`` at ``{vdd-vds}``
   * - ``xrefN`` (kit device, ``m`` = fingers × rows)
     - same bias, on ``drN``
     - same bias, on ``drN``
   * - ``vrefN``
     - ``drN`` at ``{vds}``
     - ``drN`` at ``{vdd-vds}``

The reference repeats the drawn finger width with ``m`` instead of drawing one wide device.
One device of width fingers × rows × w would fall in a different model bin and differ from the fingers by more than the straps do.

The control block runs one operating point and, for every cell in list order, echoes a line with both currents and then the figure:

.. code-block:: text

   letra_mos_nfet_01v8_min: iref 4.0455E-05 A, iarray 3.91574E-05 A
   wiring_loss_pct = 3.20738

Currents are signed so that the drain current reads positive for both polarities.
A cell wired with D and S swapped, or with the wrong port order, then gives a figure that is negative or far above 100, and signoff fails a negative figure against the lone max.

Regenerating the deck
---------------------

Run this from the project root after any change to either cell list::

   .venv/bin/python benches/mos_deck.py

``--cells`` takes other cell lists and ``--out`` another deck, both relative to the project root.
The generator accepts the five devices of mos_array (nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt), with or without the ``sky130_fd_pr__`` prefix.
A cell list that is missing, empty or not valid TOML, a cell without a usable name, an unknown key or device, a cell of a generator other than mos_array and ringed_array, a w or l that is not positive, fingers or rows under 1 and a name listed twice each stop the generator with an error naming the file and the cell.
The old deck is then left as it was.
``make build`` writes the same deck to ``build/benches/mos.sp``, and signoff's rebuilt check fails when the committed one differs.

Second method
-------------

The bench figure rests on Magic's extraction, so ``tests/test_mos_bench.py`` holds it against a hand calculation that never reads that extraction.
The strap resistances R_D and R_S come from the drawn GDS and the sheet and contact resistances of the kit, and the on-resistance R_on from the kit device alone:

.. math::

   \mathrm{estimate} = 100 \, \frac{R_D + R_S}{R_D + R_S + R_\mathrm{on}}

The values are those of the extract section of ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` at the nominal corner (style ngspice, variants (),(orig),(si)).

.. list-table::
   :header-rows: 1

   * - Layer
     - Sheet (ohm/sq)
     - Contact (ohm per cut)
   * - n+ diffusion, thin and thick oxide
     - 120, 114
     - 185 (licon)
   * - p+ diffusion, thin and thick oxide
     - 197, 191
     - 585 (licon)
   * - li
     - 12.8
     - 9.3 (mcon)
   * - met1
     - 0.125
     - 4.5 (via)
   * - met2
     - 0.125
     -

We follow the current from the port label down to the gates and take every finger to carry the same current.
Each piece of source or drain diffusion is solved as a one-dimensional ladder from its gate edges through the diffusion to its licon columns, so a far column takes less current than a near one.
From the licons the current goes through li to the mcons, along a met1 stripe to its vias, along a met2 bus to the spine, and along the met1 and met2 spine to the label.
Each stage adds the sum of share² × R over its pieces, which is the resistance that dissipates the same power and comes to the usual R/n for n equal pieces in parallel.
The test reads all of this from the layer shapes, so it follows the generator when the number of licon columns or the height of the source and drain regions changes.

R_on is VDS over the drain current of the kit device alone at tt, taken from ``libs.tech/combined/sky130.lib.spice``, which holds the continuous models that signoff loads.
The bench's own reference gives the same value within 0.1 %, and the test checks that for every cell.
The micro-binned models of ``libs.tech/ngspice`` give currents 2 to 20 % higher for the same devices, so R_on must not be taken from there.

The estimate leaves out three effects, and all of them make it read low.
The drop across R_S also lowers VGS, current crowds within each licon column, and the triode curve bends at 0.1 V.
It must lie within a factor of 1.5 of the bench figure either way.
The tests plant two deck bugs in a copy of the generator.
A reference of twice the size gives about 51 %, far outside.
A PMOS drain at ``{vds}`` instead of ``{vdd-vds}`` runs the PMOS cells in saturation, and on three of the four PMOS cells that figure still lies within 1.5 of the estimate.
Those three are listed misses, and the reference check catches the same bug on every cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - R_D (ohm)
     - R_S (ohm)
     - R_on (ohm)
     - Estimate (%)
     - Bench (%)
   * - letra_mos_nfet_01v8_min
     - 42.63
     - 42.65
     - 2472
     - 3.335
     - 3.207
   * - letra_mos_nfet_01v8_multi
     - 3.627
     - 3.355
     - 330.4
     - 2.069
     - 2.82
   * - letra_mos_pfet_01v8_min
     - 153.5
     - 153.5
     - 9488
     - 3.134
     - 3.274
   * - letra_mos_pfet_01v8_multi
     - 8.103
     - 7.186
     - 534.6
     - 2.78
     - 3.528
   * - letra_mos_nfet_g5v0d10v5_min
     - 104.8
     - 104.8
     - 10210
     - 2.01
     - 2.621
   * - letra_mos_nfet_g5v0d10v5_multi
     - 3.754
     - 3.353
     - 304.2
     - 2.283
     - 2.955
   * - letra_mos_pfet_g5v0d10v5_min
     - 344.9
     - 344.9
     - 37130
     - 1.824
     - 2.107
   * - letra_mos_pfet_g5v0d10v5_multi
     - 16.12
     - 12.6
     - 979.6
     - 2.849
     - 3.184
   * - letra_mos_nfet_05v0_nvt_min
     - 104.9
     - 105
     - 11290
     - 1.825
     - 2.411
   * - letra_mos_nfet_05v0_nvt_multi
     - 8.089
     - 7.355
     - 617.3
     - 2.441
     - 2.846

These figures come from ``.venv/bin/python -m pytest -q -s tests/test_mos_bench.py -k bench_figure_against`` at tt, on the cells of commit c82331b.

Stand-in cells
--------------

``tests/cases/wiring`` holds stand-in cells made of kit fingers behind resistors of known value, which the tests run through the deck with ngspice alone.
Their figures are held to 0.5 % of a Newton solution of the resistor ladder with a triode fit of the reference device.
That fit needs the micro-binned models, because under the continuous ones nfet_01v8 at 0.1 V has gds above id / VDS.
Two of the stand-ins sit just under and just over 5 %, and they are run in both list orders so that each figure is seen to land on its own cell.
