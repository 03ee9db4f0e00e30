Vertical pnp
============

``letra.cells.pnp`` draws the kit's vertical pnp_05v5 for the later bandgap.
The emitter is a square p+ diffusion in an nwell, which is the base, and the p substrate is the collector.
The base is contacted by a closed ntap ring at the diffusion spacing (difftap.3, 0.27 um) from the emitter.
The nwell extends 0.18 um beyond that ring (difftap.10), and a closed ptap ring sits 0.13 um outside the nwell (difftap.11) to contact the collector.
Both rings are drawn by the ring helper of ``letra.cells.guard_ring``, so each one is 0.41 um wide and contacted all round on tap, li and met1.
The emitter's licon and mcon arrays fill the diffusion, and li and met1 cover the arrays.
The emitter's psdm is grown out until it meets the ntap ring's nsdm, which leaves no unimplanted gap between them.

Magic recognises the device from the PNPID marker (GDS 82/44, ``pnp`` in ``letra.rules``).
Where it covers the nwell, Magic reads the nwell as its pnp base layer, and it names the device from the emitter area (0.46 um2 for W0p68L0p68, 11.56 um2 for W3p40L3p40).
In our cells the marker covers both rings.
The kit's own pnp layouts were read only to learn this layer.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - C
     - met1, bottom side of the outer (ptap) ring
     - collector (substrate), through the ptap ring
   * - B
     - met1, bottom side of the inner (ntap) ring
     - base (nwell), through the ntap ring
   * - E
     - met1 over the emitter
     - emitter diffusion

The SPICE schematic holds a single instance of the kit's subcircuit in the order of its own terminals, for example ``XQ1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68``.
That subcircuit holds the BJT model card with its RE, RB and RC, so nothing is added around it.

Sizes
-----

The kit models the pnp_05v5 at two emitter sizes only, each as its own subcircuit.
The cell list key ``emitter`` is the emitter side in um, and the generator accepts exactly these two values.
Any other value is refused with an error that lists the modelled sides, and a missing emitter or one that is not a number is refused by name.
With ``group = "3x3"`` the generator draws a 1 to 8 group of one emitter size instead (see Groups below).
No other group value is drawn, and any other is refused by name.

.. list-table::
   :header-rows: 1

   * - Cell
     - emitter (um)
     - Kit device
     - Cell (um)
     - nwell (um)
     - licons E / B / C
   * - letra_pnp_w0p68
     - 0.68
     - sky130_fd_pr__pnp_05v5_W0p68L0p68
     - 3.73 x 3.73
     - 2.40 x 2.40
     - 4 / 16 / 34
   * - letra_pnp_w3p40
     - 3.4
     - sky130_fd_pr__pnp_05v5_W3p40L3p40
     - 6.45 x 6.45
     - 5.12 x 5.12
     - 100 / 48 / 66

The kit fitted RB and RC to its own layouts, whose notes ask for 12 base and 28 collector licons in the small device.
Our rings carry more contacts, so the real base and collector resistances should be lower than the card's.
The card's collector capacitance of the large device assumes a 5.17 um nwell, where ours is 5.12 um, which is about 2 % less area.

Groups
------

A bandgap needs one unit device and eight in parallel at the same base and collector.
The group places nine devices on a 3 by 3 grid, the middle one on E1 and the eight around it on E8, so both sides share one centroid.
Each device keeps its own emitter, ntap base ring and nwell, exactly as in the single cell.
The nwells of neighbours are 1.27 um apart (nwell.2a), which puts the emitters 3.67 um apart in the small group and 6.39 um apart in the large one.
One ptap collector ring runs round the whole group at 0.13 um from the outer nwells (difftap.11), and one PNPID marker covers that ring and everything inside it.

We keep the nwells apart because Magic makes one device of each connected nwell under PNPID and names it from the area of its emitter.
A trial with one nwell drawn over the whole small group was extracted as a single W0p68L0p68 device on one of the E8 emitters, and LVS then failed.
With separate nwells Magic finds nine devices, each with an emitter of 0.4624 um2 (small) or 11.56 um2 (large).

The base rings are joined on met1 by a 0.41 um bridge across every gap between neighbours, so B is one met1 grid inside the collector ring.
Every emitter carries a via array and a met2 pad.
E8 is a 0.4 um met2 loop through the eight outer emitters, left open between the top middle and top right devices.
E1 runs on met2 from the middle emitter to the right and then up through that opening, over the nwell gap, to the top edge of the collector ring.
Both met2 nets cross only the met1 of B and C, with no via there.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - C
     - met1, bottom side of the collector ring
     - all nine collectors (substrate)
   * - B
     - met1, bottom side of the middle base ring
     - all nine bases, through the met1 bridges
   * - E1
     - met2, top end of the E1 wire
     - emitter of the middle device
   * - E8
     - met2, middle of the bottom side of the E8 loop
     - emitters of the eight outer devices

The schematic holds nine instances of the kit's subcircuit, for example ``XQ5 C B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68`` for the middle device and ``XQ1 C B E8 ...`` for the others.

.. list-table::
   :header-rows: 1

   * - Cell
     - emitter (um)
     - Kit device
     - Cell (um)
     - Emitter pitch (um)
   * - letra_pnp_w0p68_group
     - 0.68
     - sky130_fd_pr__pnp_05v5_W0p68L0p68
     - 11.07 x 11.07
     - 3.67
   * - letra_pnp_w3p40_group
     - 3.4
     - sky130_fd_pr__pnp_05v5_W3p40L3p40
     - 19.23 x 19.23
     - 6.39

Sign-off
--------

Both cells pass ``signoff run build/h_pnp/h_pnp.toml --only drc,lvs,pex`` with ``parasitics = "c"``.
The configuration includes the primitives' limits and lists the two cells.
The groups, with the two single cells again, pass ``signoff run build/h_pnpgroup/h_pnpgroup.toml --only drc,lvs,pex``, also with ``parasitics = "c"``.
Every one of these GDS files passes ``python -m letra.layout_check --passive``.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC (KLayout deck, Magic full rules)
     - LVS
     - Wiring capacitance (fF)
     - Area (um2)
   * - letra_pnp_w0p68
     - no violation
     - 1 device and 3 ports match
     - 1.497
     - 13.913
   * - letra_pnp_w3p40
     - no violation
     - 1 device and 3 ports match
     - 4.391
     - 41.602
   * - letra_pnp_w0p68_group
     - no violation
     - 9 devices and 4 ports match
     - 14.244
     - 122.54
   * - letra_pnp_w3p40_group
     - no violation
     - 9 devices and 4 ports match
     - 32.828
     - 369.79

Magic extracts the device as ``X0 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68`` (W3p40L3p40 for the large cell), with the wiring capacitance from B to C and from B to E.
With ``parasitics = "rc"`` the same run also passes, with 8 wiring resistors in each cell, for example 149 ohm from the E label to the device and 204 ohm from the C label in letra_pnp_w0p68.
We keep ``"c"`` because the card's RE, RB and RC already include the contacts, so extracted wiring resistance would count them twice.

Collector current
-----------------

The collector current at VEB = 0.65 V, with base and collector at 0 V, is taken from an ngspice operating point of the cell's schematic with the kit's models at tt, 27 C (``letra.corners.header("tt", 27)``).
It is compared with the Gummel-Poon forward current by hand::

    IC = IS(T) exp(VEB / (NF VT)) / q1,    q1 = 1 / (1 - VEB / VAR)
    IS(T) = IS (T / TREF)^XTI exp((T / TREF - 1) EG / VT)

Each value is taken from the model card in the kit's combined BJT models (the subcircuits sky130_fd_pr__pnp_05v5_W0p68L0p68 and sky130_fd_pr__pnp_05v5_W3p40L3p40), at the tt value of their multipliers.
Neither card has an area factor.
Because the card's TREF is 30 C, IS is moved to 27 C as SPICE does.
The reverse Early voltage VAR of 4.3 V gives q1 = 1.18 at 0.65 V, so a bare IS exp(VEB / (NF VT)) reads 18 % high.
The high-injection term (IKF) and the drops across RE and RB are under 0.2 % here and are left out.

.. list-table::
   :header-rows: 1

   * - Device
     - IS (A)
     - NF
     - XTI, EG (eV)
     - IC, ngspice (A)
     - IC, by hand (A)
     - Difference
     - beta (IC/IB)
   * - W0p68L0p68
     - 1.5075e-18 x 0.9284
     - 1.028
     - 1.1, 1.2
     - 3.0691e-08
     - 3.0723e-08
     - -0.10 %
     - 13.19
   * - W3p40L3p40
     - 7.1190e-18 x 1.0046
     - 1.0009
     - 5.0, 1.125
     - 3.0114e-07
     - 3.0127e-07
     - -0.04 %
     - 13.75

The figures were printed by ``.venv/bin/python -m pytest -q -s tests/test_pnp.py -k collector``, which makes one ngspice run of both cells and requires agreement within 3 %.
The beta seen is below the card's BF (18.4 and 18.7) for two reasons.
The ideal base current is IS(T) exp(VEB / (NF VT)) / BF, which q1 does not divide, and the ISE recombination current adds about 15 % to it at this level.

Group VEB difference
--------------------

In a bandgap the unit and the group of eight carry equal emitter currents, and the difference of their VEB is the PTAT voltage.
Each of the eight runs at an eighth of the unit's current, so by hand the difference is::

    VEB1 - VEB8 = NF VT (ln 8 + ln(q1(VEB8) / q1(VEB1)))

VT ln 8 is 53.78 mV at 27 C.
NF raises it to 55.3 mV for the small device, and the q1 term of the reverse Early voltage adds about 0.7 %.
The ngspice figures come from an operating point of each group's schematic with 1 uA into E1 and 1 uA into E8, base and collector at 0 V, with the kit's models at tt, 27 C.

.. list-table::
   :header-rows: 1

   * - Group
     - VEB1 (V)
     - VEB8 (V)
     - Difference, ngspice (mV)
     - Difference, by hand (mV)
     - Deviation
   * - letra_pnp_w0p68_group
     - 0.7425
     - 0.6858
     - 56.70
     - 55.71
     - +1.77 %
   * - letra_pnp_w3p40_group
     - 0.6796
     - 0.6251
     - 54.42
     - 54.22
     - +0.38 %

The figures were printed by ``.venv/bin/python -m pytest -q -s tests/test_pnp.py -k group_veb``, which requires agreement within 3 %.
The hand figure leaves out high injection, the emitter resistance and the base current.
In the small device the first two account for the deviation, because its card has an IKF of only 33 uA and an RE of 219 ohm.
Solving the Gummel-Poon collector current by hand with IKF, NKF (0.5) and the RE drop included gives 56.69 mV, against 56.70 mV from ngspice.
In the large device IKF is 386 uA and RE is 5.4 ohm, and most of the deviation comes from beta instead.
An ngspice operating point of the single cell gives IC/IE = 0.9344 at 1 uA and 0.9293 at 0.125 uA, which adds 0.14 mV to the hand figure.
