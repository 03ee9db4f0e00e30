MOS bench
=========

The ``mos`` bench measures how much drain current a drawn MOS finger array loses to its own source and drain straps.
For every mos_array cell it compares the extracted array with one kit device of the same total size in the same deck, gate fully on and VDS at 0.1 V, and prints

.. math::

   \mathrm{wiring\_loss\_pct} = 100 \, \frac{I_\mathrm{ref} - I_\mathrm{array}}{I_\mathrm{ref}}

once per cell.
Row mos_wiring_loss of ``signoff/primitives.limits.toml`` holds every value to 5 % at most, at tt, ss and ff.

We bias at VDS = 0.1 V because that is where the straps matter most.
In deep triode a wide array has an on-resistance of a few tens of ohms, so every ohm of met1 in series with it shows up almost one for one in the current.
The pass array of letra_ldo works in exactly this region at dropout.

Deck
----

``benches/mos.sp`` is generated from the cell list ``letra/library/mos_array.toml`` and committed.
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

   letra_mos_standin: iref 0.00227874 A, iarray 0.00207998 A
   wiring_loss_pct = 8.72222

Currents are signed so that the drain current reads positive for both polarities.
A cell wired with D and S swapped, or with the wrong port order, then gives a figure that is negative or far above 100, and signoff fails a negative figure against the lone max.

Regenerating the deck
---------------------

Run this from the project root after any change to ``letra/library/mos_array.toml``::

   .venv/bin/python benches/mos_deck.py

``--cells`` takes other cell lists and ``--out`` another deck, both relative to the project root.
The generator accepts the five devices of mos_array (nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt), with or without the ``sky130_fd_pr__`` prefix.
A cell list that is missing, empty or not valid TOML, a cell without a usable name, an unknown device, a w or l that is not positive, fingers or rows under 1 and a name listed twice each stop the generator with an error naming the file and the cell.
The old deck is then left as it was.
``tests/test_mos_bench.py`` fails when the committed deck differs from what the generator writes now.
