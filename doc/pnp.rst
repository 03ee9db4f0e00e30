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
The generator places no array of devices.
A bandgap's 1 to 8 group would call place() once for each device, but no such group has been drawn or signed off yet, and each device's PNPID marker and nwell spacing to its neighbours are untested.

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

Sign-off
--------

Both cells pass ``signoff run build/h_pnp/h_pnp.toml --only drc,lvs,pex`` with ``parasitics = "c"``.
The configuration includes the primitives' limits and lists the two cells.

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
