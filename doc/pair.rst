Common-centroid pair
====================

``letra.cells.diff_pair`` draws two equal MOS devices, A and B, as a cross-coupled quad inside one guard ring.
Each device is split into two finger arrays of ``letra.cells.mos_array``, and the four arrays sit in a 2 x 2 grid with A at the bottom left and top right and B at the bottom right and top left.
The two A arrays and the two B arrays therefore share one centroid, the centre of the quad, so a linear gradient in threshold or oxide thickness across the cell shifts both devices alike and leaves no offset.
Every row of every array keeps the dummy finger at each end that mos_array draws, with gate, source and drain tied to the body tap strip below it.

The four arrays are mirror images of the bottom-right one about the vertical and horizontal centre lines.
The two source spines in the middle of each row overlap into one spine, which continues through a routing channel between the rows, and S is labelled at the centre of the cell.
The source net is thus its own mirror image about both centre lines, and every finger reaches the S port through the same metal and cuts.
This matters most, because the tail current flows through the source wiring, and a mismatch of R in it shifts the input by I R.

Drains and gates must cross over to join the two arrays of a device on opposite corners, and two nets that cross can't be mirror images on the same layers.
Each of DA, DB, GA and GB therefore leaves its two spines on met1, climbs to met3 at its own track in the channel, and changes track once on a met2 jog.
The tracks are ordered so that A and B take the same length of met1 extension, met3 bar and met2 jog and the same number of vias, in different places.
``tests/test_diff_pair.py`` checks both properties on the drawn shapes: the S net equals its mirror images, and each drain and gate net has the same area and shape count on every metal and via layer as its partner.
The drain wiring adds only gds times I R to the offset and the gate wiring carries no current, so their small difference in place has no measurable effect.

The body taps of all four arrays are joined to the ring on met1 by the bridge of ``letra.cells.ringed_array.join_body``, and the ring is B.
Each real finger is one kit device line in the schematic, and the dummies have every terminal on B.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - DA, DB
     - met3 bar in the channel
     - drain spines of the two arrays of A (B)
   * - GA, GB
     - met3 bar in the channel
     - gate spines of the two arrays of A (B)
   * - S
     - met1 spine at the centre
     - every source region of both devices
   * - B
     - met1, bottom side of the ring
     - the ring, every tap strip and every dummy

Sizes
-----

The cell list keys are ``device``, ``w`` and ``l`` of one finger in um, ``fingers`` per device and ``rows`` per array.
Each array then holds fingers / (2 x rows) fingers in each of its rows, and the cell has 2 x rows rows of fingers.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Accepted
   * - device
     - nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt
   * - w, l
     - the kit's least (difftap.2, poly.1a or poly.1b) to 10 um and 8 um, nfet_05v0_nvt at its modelled sizes only
   * - fingers
     - 2 to 32, a multiple of 2 x rows
   * - rows
     - 1 to 4

A size outside this range fails with an error that names the rule or the range.
A draw of 35 sizes, the corners of the range for each device and 15 at random, passed Magic and KLayout DRC, LVS and ``python -m letra.layout_check`` with no error.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Finger w / l (um)
     - Fingers per device
     - Use
   * - letra_pair_pfet_g5v0d10v5
     - pfet_g5v0d10v5
     - 5 / 2
     - 8 (40 um in all)
     - input pair of the regulator's error amplifier
   * - letra_pair_nfet_01v8
     - nfet_01v8
     - 2 / 0.5
     - 4
     - small thin-oxide pair

Both pass DRC, LVS and extraction with resistance (``signoff run ... --only drc,lvs,pex`` with ``parasitics = "rc"``) and ``python -m letra.layout_check --expect pair``.

Offset bench
------------

``benches/pair.sp`` is generated from ``letra/library/diff_pair.toml`` by ``.venv/bin/python benches/pair_deck.py`` (``--cells`` and ``--out`` as for the mos bench) and committed.
Every pair runs on an ideal tail current, with both drains held at one voltage by ideal sources and GB at a fixed common mode.
The tail puts both devices at a drain current per square where gm/ID is about 0.6 of its weak-inversion value, which is moderate inversion.

.. list-table::
   :header-rows: 1

   * - Device
     - Current per square (nA)
     - Common mode (V)
     - Drains (V)
     - Body
   * - nfet_01v8
     - 1100
     - 1.0
     - VDD - 0.3
     - ground
   * - nfet_g5v0d10v5
     - 500
     - 1.2
     - VDD - 0.3
     - ground
   * - nfet_05v0_nvt
     - 1000
     - 0.8
     - VDD - 0.3
     - ground
   * - pfet_01v8
     - 300
     - 0.6
     - 0.3
     - tail
   * - pfet_g5v0d10v5
     - 100
     - 0.6
     - 0.3
     - tail

The pfet_g5v0d10v5 pair thus runs at 2 uA per side, as in the error amplifier, and its tail node stays at 1.71 V or less at VDD 1.8 V over the three corners.
The control block takes the difference of the drain currents at zero input and at 1 mV, sets GA - GB to where the line through them crosses zero, and corrects it once more with the same slope.
It prints the magnitude of that input difference as ``offset_uv``, one value per cell.
Row pair_offset of ``signoff/primitives.limits.toml`` holds it to 100 uV at tt 27 C, ss 125 C and ff -40 C.

``tests/test_pair_bench.py`` runs the deck on stand-ins in ``tests/cases/pair/``, built from kit devices with one known resistor.
An extra 50 ohm in the source of an nfet_01v8 device reads 1059.6 uV against I R (1 + gmbs/gm) = 1054 uV by hand, 200 ohm in a pfet_g5v0d10v5 source 536.8 uV against 534.8 uV, 2 kohm in a drain 226.7 uV against gds I R / gm = 227.7 uV, and the symmetric stand-in reads 0.
On the extracted pfet_g5v0d10v5 pair, 100 ohm more in the source path of one finger moves the figure by 1.0 uV, so the bench resolves well below the limit.

Offsets of the extracted cells, from ``signoff run`` with ``--only drc,lvs,pex,spec`` on a configuration that includes ``signoff/primitives.limits.toml`` and lists both cells and the pair bench (4 s for the whole run):

.. list-table::
   :header-rows: 1

   * - Cell
     - tt, 27 C (uV)
     - ss, 125 C (uV)
     - ff, -40 C (uV)
   * - letra_pair_pfet_g5v0d10v5
     - 1.0e-5
     - 1.2e-5
     - 1.1e-5
   * - letra_pair_nfet_01v8
     - 1.5e-4
     - 2.1e-4
     - 2.6e-4

The figures are at the numerical floor of the simulation, because the extracted source wiring is symmetric.
signoff takes a figure this far under the limit for one printed in the wrong unit, so the bench is listed with ``as_printed = ["offset_uv"]``.

Monte Carlo
-----------

``benches/pair_mc.py`` runs the same circuit with the kit's per-instance mismatch switched on (``MC_MM_SWITCH`` of ``letra.corners.header``) at tt, 27 C, in one ngspice process on one thread.
It draws a fixed seed with ``setseed`` and a new sample at every ``reset``, and keeps each sample through the alters of its offset search.
It reads the extracted netlists from ``build/extracted/`` (``signoff extract CONFIG CELL``), or runs the extraction itself with ``--extract CONFIG``.
For every cell it prints the sample sigma of the offset, the Pelgrom figure sqrt(2) A_VT / sqrt(W L) of one device of total width W, and their ratio, and it exits non-zero when a ratio falls outside 1/1.5 to 1.5 or a sample is missing or garbled.
A_VT is the threshold mismatch coefficient of the kit's ``models_global.spice`` (12 mV um for pfet_g5v0d10v5, 3.356 mV um for nfet_01v8), times the kit's size factor for nfet_01v8, which scales its mismatch with the finger's w and l (1.285 at 2 / 0.5).
The kit models no current-factor mismatch for these devices, so the threshold term is the whole offset.

Results of ``.venv/bin/python benches/pair_mc.py`` (30 samples, seed 1, 4.8 s) and of the same with ``--samples 100 --seed 3`` (15 s):

.. list-table::
   :header-rows: 1

   * - Cell
     - Hand sigma (uV)
     - 30 samples: sigma (uV), ratio
     - 100 samples: sigma (uV), ratio
   * - letra_pair_pfet_g5v0d10v5
     - 1897
     - 1645, 0.867
     - 1822, 0.960
   * - letra_pair_nfet_01v8
     - 3049
     - 3016, 0.989
     - 3531, 1.158

With 30 samples the sigma itself has a spread of about 13 %, which the bound of 1.5 allows for.
