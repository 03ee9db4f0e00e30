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
A draw of 35 sizes, the corners of the range for each device and 15 at random, passed Magic and KLayout DRC, LVS and ``python -m letra.layout_check`` with no error in a scratch configuration, which is not recorded in ``doc/draws.txt``.

The cell list holds the two pairs that the designs use and three corners of the range for each device, so that sign-off draws the range on every run.
``_least`` is the kit's least finger with 2 fingers in one row, ``_largest`` the widest and longest finger with 32 fingers in 4 rows, and ``_most`` puts its 32 fingers in 1 row (16 in each array) at the highest W/L, on odd grid values (w 9.995 um, l 5 nm over the least).
nfet_05v0_nvt is modelled at 11 sizes only, so its ``_largest`` takes the longest finger (1 / 25) with 8 fingers in 4 rows and its ``_most`` is 10 / 0.9.
At 32 fingers the extracted 25 um gates of that cell took 29 s of ngspice at tt when run alone, against 11 s at 8, which is why the count is kept to 8.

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
   * - letra_pair_nfet_01v8_least, _largest, _most
     - nfet_01v8
     - 0.42 / 0.15, 10 / 8, 9.995 / 0.155
     - 2, 32 in 4 rows, 32
     - corners of the range
   * - letra_pair_pfet_01v8_least, _largest, _most
     - pfet_01v8
     - 0.42 / 0.15, 10 / 8, 9.995 / 0.155
     - 2, 32 in 4 rows, 32
     - corners of the range
   * - letra_pair_nfet_g5v0d10v5_least, _largest, _most
     - nfet_g5v0d10v5
     - 0.42 / 0.5, 10 / 8, 9.995 / 0.505
     - 2, 32 in 4 rows, 32
     - corners of the range
   * - letra_pair_pfet_g5v0d10v5_least, _largest, _most
     - pfet_g5v0d10v5
     - 0.42 / 0.5, 10 / 8, 9.995 / 0.505
     - 2, 32 in 4 rows, 32
     - corners of the range
   * - letra_pair_nfet_05v0_nvt_least, _largest, _most
     - nfet_05v0_nvt
     - 0.42 / 0.9, 1 / 25, 10 / 0.9
     - 2, 8 in 4 rows, 32
     - corners of the range

Every listed cell passes DRC, LVS and extraction with resistance (``signoff run ... --only drc,lvs,pex,spec`` with ``parasitics = "rc"``) and ``python -m letra.layout_check --expect pair``.

Offset bench
------------

``benches/pair.sp`` is generated from ``letra/library/diff_pair.toml`` (the regulator's sizes) and ``letra/library/diff_pair_corners.toml`` (the range corners) by ``.venv/bin/python benches/pair_deck.py`` (``--cells`` and ``--out`` as for the mos bench) and committed.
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
     - 1.1
     - VDD - 0.3
     - ground
   * - nfet_g5v0d10v5
     - 500
     - 1.3
     - VDD - 0.3
     - ground
   * - nfet_05v0_nvt
     - 1000
     - 0.8
     - VDD - 0.3
     - ground
   * - pfet_01v8
     - 300
     - 0.3
     - 0.3
     - tail
   * - pfet_g5v0d10v5
     - 100
     - 0.4
     - 0.3
     - tail

The pfet_g5v0d10v5 pair thus runs at 2 uA per side, as in the error amplifier.
The common modes keep the tail node at least 0.25 V away from its rail at VDD 1.8 V for every size of the range at tt, ss and ff, which leaves room for a real tail device.
Long PMOS devices set them, because they need the largest gate-source voltage.
With the PMOS inputs at 0.6 V, a pfet_01v8 of w 10 um and l 4 um put its tail node at 1.797 V at ff, -40 C, and a pfet_g5v0d10v5 of 10 / 8 at 1.731 V.
In the error amplifier the inputs sit at VREF, 0.6 V, and the tail hangs from VIN, 2.1 V or more, so it has more room than the bench.
An ngspice sweep of one kit device of each type over w from 0.42 to 10 um and l from the least to 8 um (the 11 modelled sizes for nfet_05v0_nvt) found the tail node no nearer than 0.268 V to its rail at the three corners (nfet_g5v0d10v5, 1 / 8, ff).
``tests/test_pair_bench.py`` runs the sizes that came nearest at each corner and checks the 0.25 V.

The control block takes the difference of the drain currents at zero input and at 1 mV, sets GA - GB to where the line through them crosses zero, and corrects it once more with the same slope.
It prints the magnitude of that input difference as ``offset_uv``, one value per cell.
Row pair_offset of ``signoff/primitives.limits.toml`` holds it to 100 uV at tt 27 C, ss 125 C and ff -40 C.

``tests/test_pair_bench.py`` runs the deck on stand-ins in ``tests/cases/pair/``, built from kit devices with one known resistor.
An extra 50 ohm in the source of an nfet_01v8 device reads 1053.1 uV against I R (1 + gmbs/gm) = 1047 uV by hand, 200 ohm in a pfet_g5v0d10v5 source 537.0 uV against 534.9 uV, 2 kohm in a drain 232.0 uV against gds I R / gm = 233.1 uV, and the symmetric stand-in reads 0 (tt, 27 C).
On the extracted letra_pair_pfet_g5v0d10v5, 100 ohm more in the source of one of the 8 fingers of A reads 4.2 uV at tt, 27 C, against 1.2e-05 uV without it, so the bench resolves well below the limit.

Offsets of the extracted cells, from ``signoff run CONFIG --only drc,lvs,pex,spec`` on a configuration that includes ``signoff/primitives.limits.toml`` and lists every cell of both lists and the pair bench:

.. list-table::
   :header-rows: 1

   * - Cell
     - Tail (uA)
     - tt, 27 C (uV)
     - ss, 125 C (uV)
     - ff, -40 C (uV)
   * - letra_pair_pfet_g5v0d10v5
     - 4
     - 1.2e-05
     - 1.2e-05
     - 1.2e-05
   * - letra_pair_nfet_01v8
     - 35.2
     - 2.2e-04
     - 1.2e-04
     - 2.1e-04
   * - letra_pair_nfet_01v8_least
     - 12.32
     - 8.1e-05
     - 9.9e-05
     - 0
   * - letra_pair_nfet_01v8_largest
     - 88
     - 4.3e-06
     - 4.8e-06
     - 2.5e-06
   * - letra_pair_nfet_01v8_most
     - 4540
     - 0.041
     - 0.017
     - 0.055
   * - letra_pair_pfet_01v8_least
     - 3.36
     - 2.6e-04
     - 4.0e-10
     - 7.2e-05
   * - letra_pair_pfet_01v8_largest
     - 24
     - 7.4e-06
     - 5.2e-06
     - 6.5e-06
   * - letra_pair_pfet_01v8_most
     - 1238
     - 0.019
     - 0.0075
     - 0.048
   * - letra_pair_nfet_g5v0d10v5_least
     - 1.68
     - 0
     - 7.2e-04
     - 4.7e-10
   * - letra_pair_nfet_g5v0d10v5_largest
     - 40
     - 3.0e-05
     - 3.9e-05
     - 2.7e-05
   * - letra_pair_nfet_g5v0d10v5_most
     - 633.3
     - 5.0e-04
     - 4.4e-04
     - 5.5e-04
   * - letra_pair_pfet_g5v0d10v5_least
     - 0.336
     - 0.0013
     - 0
     - 0.0021
   * - letra_pair_pfet_g5v0d10v5_largest
     - 8
     - 3.5e-06
     - 1.0e-05
     - 1.7e-06
   * - letra_pair_pfet_g5v0d10v5_most
     - 126.7
     - 2.1e-05
     - 2.1e-05
     - 1.9e-05
   * - letra_pair_nfet_05v0_nvt_least
     - 1.867
     - 7.6e-04
     - 0
     - 5.9e-04
   * - letra_pair_nfet_05v0_nvt_largest
     - 0.64
     - 0.0013
     - 0.0017
     - 0.0021
   * - letra_pair_nfet_05v0_nvt_most
     - 711.1
     - 2.6e-04
     - 9.1e-05
     - 4.9e-04

The largest figure is 0.055 uV (letra_pair_nfet_01v8_most at ff, 4.5 mA in the tail).
In that run the tail node ranged from 0.269 V (letra_pair_nfet_01v8_least, ss) to 1.531 V (letra_pair_pfet_g5v0d10v5_largest, ff).
The spec check took 103 s for the three corners, and ngspice alone takes 53 s and 826 MB for one corner of the deck on one thread.
The ``_largest`` cells carry most of the extracted resistors (about 38,000 in each of the four of l 8 um and 61,000 in letra_pair_nfet_05v0_nvt_largest, against 760 to 5,200 in the others). Run alone at tt, each of the four took 5 to 6 s and the nfet_05v0_nvt cell 11 s.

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

Results of ``.venv/bin/python benches/pair_mc.py`` on every listed cell (30 samples, seed 1, with ``--netlists`` from the extraction of the offset run above):

.. list-table::
   :header-rows: 1

   * - Cell
     - Hand sigma (uV)
     - Sigma (uV)
     - Ratio
   * - letra_pair_pfet_g5v0d10v5
     - 1897
     - 1543
     - 0.813
   * - letra_pair_nfet_01v8
     - 3049
     - 2771
     - 0.909
   * - letra_pair_nfet_01v8_least
     - 55446
     - 56494
     - 1.019
   * - letra_pair_nfet_01v8_largest
     - 93
     - 87
     - 0.936
   * - letra_pair_nfet_01v8_most
     - 970
     - 1144
     - 1.179
   * - letra_pair_pfet_01v8_least
     - 23331
     - 20315
     - 0.871
   * - letra_pair_pfet_01v8_largest
     - 164
     - 151
     - 0.923
   * - letra_pair_pfet_01v8_most
     - 1176
     - 1295
     - 1.101
   * - letra_pair_nfet_g5v0d10v5_least
     - 17894
     - 19276
     - 1.077
   * - letra_pair_nfet_g5v0d10v5_largest
     - 229
     - 186
     - 0.810
   * - letra_pair_nfet_g5v0d10v5_most
     - 912
     - 874
     - 0.958
   * - letra_pair_pfet_g5v0d10v5_least
     - 26186
     - 32120
     - 1.227
   * - letra_pair_pfet_g5v0d10v5_largest
     - 335
     - 320
     - 0.954
   * - letra_pair_pfet_g5v0d10v5_most
     - 1335
     - 1564
     - 1.171
   * - letra_pair_nfet_05v0_nvt_least
     - 9759
     - 9046
     - 0.927
   * - letra_pair_nfet_05v0_nvt_largest
     - 600
     - 714
     - 1.191
   * - letra_pair_nfet_05v0_nvt_most
     - 500
     - 411
     - 0.822

That run took 1216 s, most of it in the five ``_largest`` cells, which alone took 994 s in a run of their own, so ``make characterise`` in CI runs only the two pairs of ``letra/library/diff_pair.toml`` and ``make characterise-all`` runs both lists.
``make characterise-all`` at commit fc06689, run alone on one core (``taskset -c 6``), gave every figure of the table again in 1677 s, and the mirrors' part of it took a further 204 s.
On the two design pairs, ``--samples 100 --seed 3`` gives 1822 uV (ratio 0.960) for letra_pair_pfet_g5v0d10v5 and 3535 uV (1.159) for letra_pair_nfet_01v8 in 14 s.
With 30 samples the sigma itself has a spread of about 13 %, which the bound of 1.5 allows for.
