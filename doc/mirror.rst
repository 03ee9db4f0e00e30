Cascode current mirror
======================

``letra.cells.cascode_mirror`` draws a self-cascode current mirror of nfet_01v8, pfet_01v8, nfet_g5v0d10v5 or pfet_g5v0d10v5.
The reference M1 and the output M2 (ratio times M1's fingers) sit at the bottom, next to S, and the cascodes M3 over M1 and M4 over M2 (with the same ratio) sit above them.
Every gate is on IN, and M3's drain is IN, so the input is one diode-connected composite device.
M3 and M4 carry the same current density at the same gate voltage, so they hold the drains of M1 and M2 (``mid_ref`` and ``mid_out``) at the same voltage, and with OUT at V(IN) the two halves are biased alike.

We did not use the stacked cascode with M1 and M3 each diode-connected, because its input needs two gate-source drops and the primitives are judged at VDD = 1.8 V.
For a 3/8 um nfet_g5v0d10v5 at 0.3 uA per square the device tables of ``letra.devices`` give VGS = 0.83 V at tt, 27 C and 0.89 V at ff, -40 C (VDS 1 V, no body effect), so two of them take 1.65 to 1.79 V before M3's body effect, and pfet_g5v0d10v5 of the same size takes 2.27 V at tt.
That leaves no headroom for the source that feeds IN.
The self-cascode input of the listed cells sits 0.53 to 1.25 V from S at tt, ss and ff (Bench below).
Its price is output resistance, because M1 and M2 work at a small VDS, in triode or just past its edge, so the cascodes raise the output resistance less than in the stacked form.
With cascodes of the reference's size, as in the 3/8 um NMOS cell, M1 and M2 are in triode (gds about twice gm) and each side acts as one device of twice the length.
Cascodes of a larger W/L push M1 and M2 into saturation, and those of the 2/1 um PMOS cell, at four times the reference's W/L, leave M1 a gds of 0.025 gm.
Both ratios are from the operating points that the Monte Carlo script prints, at tt, 27 C.

Layout
------

Each row has three pieces, output half, reference, output half (M2a M1 M2b below, M4a M3 M4b above), so the reference sits on the centroid of the output in both rows.
Every piece is a mos_array row of its own (``letra.cells.mos_array.place``) with a dummy finger at both ends, tap strips above and below, and S, G, B and D spines, so both ends of every row are dummies.
The nets run on 1 um met2 tracks in three channels, reached by met1 stubs that continue the pieces' spines.
S is below the bottom row on a 4 um track, ``mid_ref``, ``mid_out`` and a second IN track are between the rows, and OUT and IN are above the top row.
Each inner node has one track for either row, joined by a met1 jumper at the end of the channel (``mid_ref`` on the left, ``mid_out`` on the right), and a met1 riser outside the top row joins the two IN tracks.
The stubs from the bottom row reach the lower three tracks of the middle channel and those from the top row the upper two, so no stub crosses between the two ``mid_out`` tracks.
That gap is filled with met2, which makes ``mid_out`` one 2.3 um strip, so each output half reaches its cascode across its own width.
``mid_ref`` is also joined beside the reference, where M1's drain stub continues up to the upper ``mid_ref`` track.
When the cascode row is narrower and M4b's source stub is in the way, M3's source stub continues down to the lower track instead.
One ring of the body type (``letra.cells.guard_ring.around``) closes round everything, and every piece's B spine is joined to it on met1 by ``letra.cells.ringed_array.join_body``.

The wide tracks and the two joins are there for the ratio error.
The mirror's whole current runs along S to its label in the middle, and each half of M2 carries ratio / 2 times the reference current over ratio / 2 times its length, so a drop there does not cancel between the reference and the output.
In a scratch run of an earlier layout, with both inner nodes joined only at the channel ends and 0.5 um tracks, 10/8 um nfet_01v8 at ratio 8 with 8 fingers read 3.995 % at tt, 27 C, mostly from the output halves' current running to the right end of the channel and back.

Because every piece carries its own dummies and spines, the cell is larger than an interleaved row would be.
The 3/8 um NMOS cell below is 95.9 um wide for three fingers per row.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - IN
     - met2 track above the top row
     - every gate, drain of M3
   * - OUT
     - met2 track above the top row
     - drain of M4
   * - S
     - met2 track below the bottom row
     - sources of M1 and M2
   * - B
     - met1, bottom side of the ring
     - ring, every tap strip and every dummy

The SPICE subcircuit lists every real finger as its own kit device line and every dummy with all four terminals on B.

Sizes
-----

The cell list keys are ``device``, ``w`` and ``l`` of one reference finger in um, ``ratio``, ``fingers`` of the reference, and optionally ``cascode_w`` and ``cascode_l`` (the bottom size by default).
``ratio`` times ``fingers`` must be even, so that the output splits into two equal halves on either side of the reference.
Anything outside the table is refused with an error that names the kit rule or the accepted range of cascode_mirror or of mos_array.

.. list-table::
   :header-rows: 1

   * - Device
     - w, cascode_w (um)
     - l, cascode_l (um)
     - ratio
     - fingers
   * - nfet_01v8, pfet_01v8
     - 0.42 (difftap.2) to 10
     - 0.15 (poly.1a) to 8
     - 1 to 4
     - 1 to 4
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 (difftap.2) to 10
     - 0.5 (poly.1b) to 8
     - 1 to 4
     - 1 to 4

Ratio and fingers stop at 4 because of the mirror_error row.
The bench feeds 0.3 uA per square of M1, so the widest and shortest fingers carry the most current, and the wiring drop along an output half grows with both its fingers and its current.
In scratch runs of ``signoff run --only pex,spec`` on the present layout (parasitics rc), 10/0.15 um nfet_01v8 reads 0.690 % at ff, -40 C at ratio 4 with 4 fingers, 1.250 % at ratio 4 with 8 fingers and 1.136 % at ratio 8 with 2 fingers.

The two cells in ``letra/library/cascode_mirror.toml`` are an NMOS mirror at the finger of the error amplifier's load (3/8 um, thick oxide) and a small thin-oxide PMOS mirror, and ``letra/library/cascode_mirror_corners.toml`` holds four corners of the range for each device.
The corners are the least finger at ratio 2 with one reference finger (``_least``), 10/8 um at ratio 4 with four (``_largest``), 10 um at the least l with the same counts (``_short``), which carries the most current in the bench, and sizes on odd 5 nm steps under smaller cascodes (``_odd``).
Among the ``_odd`` cells nfet_01v8 has the least ratio (1), pfet_01v8 and nfet_g5v0d10v5 an odd ratio (3), and pfet_g5v0d10v5 an odd number of fingers (3).

.. list-table::
   :header-rows: 1

   * - Cell
     - Reference
     - Cascode
     - Ratio
     - Area (um2)
   * - letra_mirror_nfet_g5v0d10v5
     - 1 finger of 3/8 um
     - 3/8 um
     - 2
     - 2507.9
   * - letra_mirror_pfet_01v8
     - 1 finger of 2/1 um
     - 2/0.25 um
     - 4
     - 844.15
   * - letra_mirror_nfet_01v8_least
     - 1 finger of 0.42/0.15 um
     - 0.42/0.15 um
     - 2
     - 527.75
   * - letra_mirror_nfet_01v8_largest
     - 4 fingers of 10/8 um
     - 10/8 um
     - 4
     - 9364.2
   * - letra_mirror_nfet_01v8_short
     - 4 fingers of 10/0.15 um
     - 10/0.15 um
     - 4
     - 1279.8
   * - letra_mirror_nfet_01v8_odd
     - 2 fingers of 1.235/0.185 um
     - 0.875/0.155 um
     - 1
     - 559.94
   * - letra_mirror_pfet_01v8_least
     - 1 finger of 0.42/0.15 um
     - 0.42/0.15 um
     - 2
     - 536.1
   * - letra_mirror_pfet_01v8_largest
     - 4 fingers of 10/8 um
     - 10/8 um
     - 4
     - 9437.1
   * - letra_mirror_pfet_01v8_short
     - 4 fingers of 10/0.15 um
     - 10/0.15 um
     - 4
     - 1293.6
   * - letra_mirror_pfet_01v8_odd
     - 2 fingers of 1.235/0.185 um
     - 0.875/0.155 um
     - 3
     - 610.78
   * - letra_mirror_nfet_g5v0d10v5_least
     - 1 finger of 0.42/0.5 um
     - 0.42/0.5 um
     - 2
     - 609.75
   * - letra_mirror_nfet_g5v0d10v5_largest
     - 4 fingers of 10/8 um
     - 10/8 um
     - 4
     - 9501.1
   * - letra_mirror_nfet_g5v0d10v5_short
     - 4 fingers of 10/0.5 um
     - 10/0.5 um
     - 4
     - 1673.8
   * - letra_mirror_nfet_g5v0d10v5_odd
     - 4 fingers of 1.235/0.535 um
     - 0.875/0.505 um
     - 3
     - 875.54
   * - letra_mirror_pfet_g5v0d10v5_least
     - 1 finger of 0.42/0.5 um
     - 0.42/0.5 um
     - 2
     - 639.47
   * - letra_mirror_pfet_g5v0d10v5_largest
     - 4 fingers of 10/8 um
     - 10/8 um
     - 4
     - 9717
   * - letra_mirror_pfet_g5v0d10v5_short
     - 4 fingers of 10/0.5 um
     - 10/0.5 um
     - 4
     - 1722
   * - letra_mirror_pfet_g5v0d10v5_odd
     - 3 fingers of 1.235/0.535 um
     - 0.875/0.505 um
     - 2
     - 784.47

Every listed cell passes DRC, LVS and extraction with parasitics "rc" in ``signoff run`` (``--only drc,lvs,pex,spec``) and ``python -m letra.layout_check --expect mirror``.
Twenty-four more sizes passed a scratch run of the same kind, the layout check and the mirror_error row (0.398 % at most, at ff), which is not recorded in ``doc/draws.txt``.
They are 14 random sizes with random cascodes, the least w at l 8 under 10 um cascodes of the least l and the reverse for each device, both at ratio 4 with 4 fingers, and two small cells whose cascode is a little narrower or shorter than the reference, which take the second of the ``mid_ref`` joins.
The reverse sizes met the ratio only because the bench's ideal source drove IN far beyond the supply (2.91 V for 10/0.15 um nfet_01v8 under 0.42/8 um cascodes), so the generator now refuses a cascode whose W/L is under half the mirror device's.

Bench
-----

``benches/mirror.sp`` is generated from the cell list by ``.venv/bin/python benches/mirror_deck.py`` and committed, in the same way as the mos bench.
For every cell an ideal source drives a reference current into IN (out of IN for PMOS), an ideal unity-gain source holds a node at V(IN), and a zero-volt source between that node and OUT measures the output current.
The deck prints

.. math::

   \mathrm{ratio\_error\_pct} = \left| 100 \left( \frac{I_\mathrm{out}}{\mathrm{ratio} \cdot I_\mathrm{in}} - 1 \right) \right|

once per cell, after a line with both currents, the signed error and V(IN) from S.
Currents are signed so that a mirror wired the wrong way round reads about 200 %.
The reference current is 0.3 uA per square of the reference, 112.5 nA for the NMOS cell and 600 nA for the PMOS cell, which puts M1 in moderate inversion (gm/Id of M1 7.8 to 12.8 /V for the NMOS cell and 11.8 to 17.6 /V for the PMOS cell over tt, ss and ff, from the operating points that the Monte Carlo script prints in its log).
Row mirror_error of the primitives' specification holds the figure to 1 % at tt, ss and ff.

The figures below are from ``signoff run --only drc,lvs,pex,spec`` on a scratch configuration that includes the primitives' limits and lists every cell above with the mirror bench generated from the cell list (parasitics "rc").
V(IN) is given from S at tt, 27 C (from VDD for PMOS).

.. list-table::
   :header-rows: 1

   * - Cell
     - Reference current
     - tt, 27 C (%)
     - ss, 125 C (%)
     - ff, -40 C (%)
     - V(IN) (V)
   * - letra_mirror_nfet_g5v0d10v5
     - 112.5 nA
     - 0.0002
     - 0.0002
     - 0.0003
     - 0.887
   * - letra_mirror_pfet_01v8
     - 600 nA
     - 0.0049
     - 0.0099
     - 0.0051
     - 1.043
   * - letra_mirror_nfet_01v8_least
     - 840 nA
     - 0.0003
     - 0.0003
     - 0.0004
     - 0.762
   * - letra_mirror_nfet_01v8_largest
     - 1.5 uA
     - 0.0447
     - 0.0370
     - 0.0530
     - 0.578
   * - letra_mirror_nfet_01v8_short
     - 80 uA
     - 0.6291
     - 0.6148
     - 0.6902
     - 0.710
   * - letra_mirror_nfet_01v8_odd
     - 4.005 uA
     - 0.1609
     - 0.1557
     - 0.1242
     - 0.741
   * - letra_mirror_pfet_01v8_least
     - 840 nA
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.835
   * - letra_mirror_pfet_01v8_largest
     - 1.5 uA
     - 0.0334
     - 0.0293
     - 0.0397
     - 1.158
   * - letra_mirror_pfet_01v8_short
     - 80 uA
     - 0.5716
     - 0.5302
     - 0.6200
     - 0.878
   * - letra_mirror_pfet_01v8_odd
     - 4.005 uA
     - 0.4472
     - 0.3839
     - 0.5269
     - 0.882
   * - letra_mirror_nfet_g5v0d10v5_least
     - 252 nA
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.825
   * - letra_mirror_nfet_g5v0d10v5_largest
     - 1.5 uA
     - 0.0362
     - 0.0293
     - 0.0449
     - 0.880
   * - letra_mirror_nfet_g5v0d10v5_short
     - 24 uA
     - 0.2114
     - 0.1725
     - 0.2534
     - 0.867
   * - letra_mirror_nfet_g5v0d10v5_odd
     - 2.77 uA
     - 0.0364
     - 0.0299
     - 0.0431
     - 0.879
   * - letra_mirror_pfet_g5v0d10v5_least
     - 252 nA
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.992
   * - letra_mirror_pfet_g5v0d10v5_largest
     - 1.5 uA
     - 0.0291
     - 0.0245
     - 0.0337
     - 1.205
   * - letra_mirror_pfet_g5v0d10v5_short
     - 24 uA
     - 0.2134
     - 0.1810
     - 0.2422
     - 1.090
   * - letra_mirror_pfet_g5v0d10v5_odd
     - 2.078 uA
     - 0.0008
     - 0.0006
     - 0.0009
     - 1.035

The error is all in the extracted wiring, because the two halves are biased alike.
``tests/test_mirror_bench.py`` runs the generated deck on stand-in netlists of kit devices in ``tests/cases/mirror/``.
A clean stand-in reads under 1e-8 %, output fingers 2.2 and 1.8 um wide against 2 um read +10.8 % and -10.9 % against 10 % by hand, and a third output finger pair on a PMOS ratio of 2 reads +50 %.

Monte Carlo
-----------

``benches/mirror_mc.py`` runs a fixed-seed Monte Carlo of every listed mirror on its extracted netlist, 30 samples from seed 1 in one ngspice process (``setseed``, then ``reset`` before every operating point).
It extracts each cell with ``signoff extract`` (``--config``, signoff/primitives.toml by default) or takes ``--netlist CELL=PATH``, and takes ``--corner`` and ``--temp``.
Every sample redraws the kit's threshold mismatch of every finger, and the bench circuit is that of the deck above.

The hand figure takes A_VT from the kit's mismatch coefficients (``sw_mm_vth0`` of each device in ``models_global.spice``, which ``models_fet.spice`` divides by the square root of w l), so 8.2 mV um for nfet_g5v0d10v5 and 5.856 mV um for pfet_01v8.
With M1 in saturation it is the usual

.. math::

   \sigma\left(\frac{\Delta I}{I}\right) = \frac{g_m}{I_D} A_\mathrm{VT} \sqrt{\frac{1}{W_1 L_1} + \frac{1}{W_2 L_2}}

In the self-cascode M1 can sit near triode, and then part of its threshold shift is taken up by M3 while M3's own shift reaches the current.
The script therefore weights each device by its share from an operating point without mismatch (gm, gds and gmbs of M1 and M3 in the cell's schematic), which is bottom gm · g3 / (gds1 + g3) and top gm3 · gds1 / (gds1 + g3) over the current, with g3 = gm3 + gmbs3 + gds3, and adds the four devices in quadrature.
For a saturated M1 this is the formula above.
The script fails when the sample sigma is outside 1/1.5 to 1.5 of the hand figure or when a sample is missing or not a number.

The figures below are for the two cells of ``letra/library/cascode_mirror.toml``, on the netlists that the scratch run above extracted.
Command ``.venv/bin/python benches/mirror_mc.py --cells <list of the two cells> --netlist CELL=PATH ... --corner C --temp T``, 30 samples, seed 1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Sample sigma (%)
     - Hand (%)
     - Ratio
   * - tt, 27 C
     - letra_mirror_nfet_g5v0d10v5
     - 1.95
     - 1.90
     - 1.024
   * - tt, 27 C
     - letra_mirror_pfet_01v8
     - 5.57
     - 6.60
     - 0.844
   * - ss, 125 C
     - letra_mirror_nfet_g5v0d10v5
     - 1.52
     - 1.47
     - 1.028
   * - ss, 125 C
     - letra_mirror_pfet_01v8
     - 4.52
     - 5.34
     - 0.846
   * - ff, -40 C
     - letra_mirror_nfet_g5v0d10v5
     - 2.45
     - 2.39
     - 1.025
   * - ff, -40 C
     - letra_mirror_pfet_01v8
     - 6.78
     - 8.05
     - 0.842

The three corners reuse one seed, so the ratios move together, and the sample sigma of 30 samples is itself uncertain by about 13 % (one sigma).
The samples move when the layout or the list of cells in the run changes, while the hand figure does not (the two cells read 1.97 % and 6.79 % at tt in the run of all 18 cells below).
With ``--samples 300`` at tt, 27 C the ratios are 0.995 (NMOS) and 0.986 (PMOS), against 0.912 and 0.969 with the formula of the bottom devices alone, so the weighting matters for the NMOS cell, whose M1 is in triode.
A run of both cells took 4.9 s with the netlists given and 65 s with 300 samples.
The pfet_01v8 cell mismatches by 6.5 % (one sigma, 300 samples) at tt, because its reference is only 2 um2 of gate, so a user that needs a better ratio takes more fingers or a longer l.

The kit's nfet_01v8 subcircuit multiplies its threshold shift by (0.008 · 8 / l + 0.992)(0.035 · 7 / w + 0.965)(0.001 · 56 / (w l) + 0.999), which is 4.15 at 0.42/0.15 um, and the hand figure takes that factor for the bottom and the cascode devices (``letra.devices.mismatch_scale``).
Without it, letra_mirror_nfet_01v8_least, letra_mirror_nfet_01v8_short and letra_mirror_nfet_01v8_odd read 4.16, 1.56 and 2.59 times the hand figure.
``make characterise-all`` runs the script on all 18 cells (``benches/mirror_mc.py --config signoff/primitives.toml`` with both lists, 204 s at tt, 27 C), and every cell then lies within 0.81 to 1.28 of its hand figure (letra_mirror_pfet_01v8_largest at 1.284, letra_mirror_pfet_g5v0d10v5_short at 0.809). ``make characterise`` in CI runs the two cells of ``letra/library/cascode_mirror.toml``.

The regulator itself uses none of these mirrors.
Its error amplifier keeps a simple load, because the self-cascode would lift the load's drain by about 0.15 V and leave the input pair too little VSD at VIN 2.1 V (design review row 75), and its current amplifier's gains of 6 to 20 are beyond the ratio of 4.
The NMOS cell is benched at 112.5 nA, well below the 2 uA of the error amplifier's load, and its error grows with current but would still be about 0.004 %.
