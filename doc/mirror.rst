Cascode current mirror
======================

``letra.cells.cascode_mirror`` draws a self-cascode current mirror of nfet_01v8, pfet_01v8, nfet_g5v0d10v5 or pfet_g5v0d10v5.
The reference M1 and the output M2 (ratio times M1's fingers) sit at the bottom, next to S, and the cascodes M3 over M1 and M4 over M2 (with the same ratio) sit above them.
Every gate is on IN, and M3's drain is IN, so the input is one diode-connected composite device.
M3 and M4 carry the same current density at the same gate voltage, so they hold the drains of M1 and M2 (``mid_ref`` and ``mid_out``) at the same voltage, and with OUT at V(IN) the two halves are biased alike.

We did not use the stacked cascode with M1 and M3 each diode-connected, because its input needs two gate-source drops and the primitives are judged at VDD = 1.8 V.
For a 3/8 um nfet_g5v0d10v5 at 0.3 uA per square the device tables of ``letra.devices`` give VGS = 0.83 V at tt, 27 C and 0.89 V at ff, -40 C (VDS 1 V, no body effect), so two of them take 1.65 to 1.79 V before M3's body effect, and pfet_g5v0d10v5 of the same size takes 2.27 V at tt.
That leaves no headroom for the source that feeds IN.
The self-cascode input of the listed cells sits 0.80 to 1.14 V from S at tt, ss and ff (Bench below).
Its price is output resistance, because M1 and M2 work at a small VDS, in triode or just past its edge, so the cascodes raise the output resistance less than in the stacked form.
With cascodes of the reference's size, as in the NMOS cell, M1 and M2 are in triode (gds about twice gm) and each side acts as one device of twice the length.
Cascodes of a larger W/L push M1 and M2 into saturation, and the PMOS cell's, at four times the reference's W/L, leave M1 a gds of 0.025 gm.
Both ratios are from the operating points that the Monte Carlo script prints, at tt, 27 C.

Layout
------

Each row has three pieces, output half, reference, output half (M2a M1 M2b below, M4a M3 M4b above), so the reference sits on the centroid of the output in both rows.
Every piece is a mos_array row of its own (``letra.cells.mos_array.place``) with a dummy finger at both ends, tap strips above and below, and S, G, B and D spines, so both ends of every row are dummies.
The nets run on 0.5 um met2 tracks in three channels, reached by met1 stubs that continue the pieces' spines.
S is below the bottom row, ``mid_ref``, ``mid_out`` and a second IN track are between the rows, and OUT and IN are above the top row.
Each inner node has one track for either row, joined by a met1 jumper at the end of the channel (``mid_ref`` on the left, ``mid_out`` on the right), and a met1 riser outside the top row joins the two IN tracks.
One ring of the body type (``letra.cells.guard_ring.around``) closes round everything, and every piece's B spine is joined to it on met1 by ``letra.cells.ringed_array.join_body``.

Because every piece carries its own dummies and spines, the cell is larger than an interleaved row would be.
The 3/8 um NMOS cell below is 94 um wide for three fingers per row.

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
     - 1 to 8
     - 1 to 8
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.42 (difftap.2) to 10
     - 0.5 (poly.1b) to 8
     - 1 to 8
     - 1 to 8

Two cells are listed in ``letra/library/cascode_mirror.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Reference
     - Cascode
     - Ratio
     - Area (um2)
   * - letra_mirror_nfet_g5v0d10v5
     - nfet_g5v0d10v5
     - 1 finger of 3/8 um
     - 3/8 um
     - 2
     - 1807.6
   * - letra_mirror_pfet_01v8
     - pfet_01v8
     - 1 finger of 2/1 um
     - 2/0.25 um
     - 4
     - 571.6

Both pass DRC, LVS and extraction with parasitics "rc" in ``signoff run`` (``--only drc,lvs,pex``) and ``python -m letra.layout_check``.
Five corners of the range for each of the four devices and ten random sizes passed the same DRC, LVS and layout check in scratch runs of ``signoff run --only drc,lvs``.
The corners are the least w and l at ratio 2 with one finger, w 10 and l 8 at ratio 8 with eight fingers, sizes on odd 5 nm steps, the least l at ratio 8 with eight fingers under 10 um cascodes, and a 0.42/8 um reference under 10 um cascodes of the least l.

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

The figures below are from ``signoff run`` with both cells and the mirror bench, parasitics "rc", ``--only drc,lvs,pex,spec``.

.. list-table::
   :header-rows: 1

   * - Corner
     - letra_mirror_nfet_g5v0d10v5 (%)
     - V(IN) (V)
     - letra_mirror_pfet_01v8 (%)
     - V(IN) from VDD (V)
   * - tt, 27 C
     - 0.0039
     - 0.887
     - 0.0112
     - 1.043
   * - ss, 125 C
     - 0.0030
     - 0.797
     - 0.0153
     - 0.898
   * - ff, -40 C
     - 0.0048
     - 0.941
     - 0.0124
     - 1.135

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

Command ``.venv/bin/python benches/mirror_mc.py --config <configuration of the two cells> --corner C --temp T``, 30 samples, seed 1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Sample sigma (%)
     - Hand (%)
     - Ratio
   * - tt, 27 C
     - letra_mirror_nfet_g5v0d10v5
     - 2.24
     - 1.90
     - 1.174
   * - tt, 27 C
     - letra_mirror_pfet_01v8
     - 6.22
     - 6.60
     - 0.943
   * - ss, 125 C
     - letra_mirror_nfet_g5v0d10v5
     - 1.74
     - 1.47
     - 1.179
   * - ss, 125 C
     - letra_mirror_pfet_01v8
     - 5.04
     - 5.34
     - 0.945
   * - ff, -40 C
     - letra_mirror_nfet_g5v0d10v5
     - 2.81
     - 2.39
     - 1.176
   * - ff, -40 C
     - letra_mirror_pfet_01v8
     - 7.56
     - 8.05
     - 0.939

The three corners reuse one seed, so the ratios move together, and the sample sigma of 30 samples is itself uncertain by about 13 % (one sigma).
With ``--samples 300`` at tt, 27 C the ratios are 0.989 (NMOS) and 1.007 (PMOS), against 0.907 and 0.990 with the formula of the bottom devices alone, so the weighting matters for the NMOS cell, whose M1 is in triode.
A run of both cells takes about 4 s with the netlists given, 8 s with the extraction and 39 s with 300 samples.
The pfet_01v8 cell mismatches by 6 % (one sigma) at tt, because its reference is only 2 um2 of gate, so a user that needs a better ratio takes more fingers or a longer l.
