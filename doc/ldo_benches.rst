Benches of letra_ldo
====================

The regulator's rows are measured by five plain ngspice decks in ``ldo/benches/``.
``signoff/ldo.toml`` runs them on the netlisted schematic (``build/ldo/letra_ldo_sized.spice``) at every corner and temperature that the rows ask for, and ``make signoff`` runs it in CI.
Each deck loops over its cases inside one ngspice process and prints every figure once per case under the row's name, and no deck picks a worst case.
VREF is an ideal 0.600 V source in every deck, and it is the only ideal element.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Bench
     - Analysis
     - Prints
   * - dc
     - operating points at VIN 2.1 and 3.3 V, no load, 1 mA and 10 mA, both settings, and a sweep of VIN at 10 mA
     - iq_ua (4 cases), line_mv_per_v (2), load_mv_per_ma (4), dropout_mv (1)
   * - loop
     - two AC runs a case, combined by Tian's formula from a probe between VOUT and VSENSE, from 1 mHz so that the phase unwraps from 0, with the load and the probe changed by ``alter``, and one AC run from VIN at 10 kHz
     - pm_deg (28 cases: 0, 0.05, 0.1, 0.2, 0.5, 1 and 10 mA, both VIN, both settings), psr_db (4)
   * - step
     - transient of 0.1 to 10 mA and back with 1 us edges, gear integration
     - undershoot_mv (4 cases), settle_us after each edge (8)
   * - ladder
     - operating points over the 16 codes of each setting at 1 mA, the logic sources changed with ``alter``
     - step_mv (30)
   * - shutdown
     - transient from the enabled operating point at VIN 3.3 V, no load, EN falling at 10 us, gear integration
     - shutdown_ua and pg_below_vin_mv, each averaged 290 to 299 us after the edge (2 cases)

Line and load regulation are printed as magnitudes, because the sign-off fails a figure that meets a lone maximum only by being negative.
On the schematic at 1.8 V, VOUT rises with VIN (+0.12 mV/V at tt, 27 C) and falls with load (-0.014 mV/mA at tt, 27 C), measured with a signed copy of the dc bench's cases.
EN and TRIM3 are tied to VIN itself in the dc bench, so they follow the supply through the dropout sweep.

Results
-------

``signoff run signoff/ldo.toml`` ends in SIGNOFF OPEN.
Every binding row is met on the schematic, and each stands on ``signoff/pending`` only because the layout is not drawn yet.
The least phase margin is 50.0 deg, at a light load (ff, 125 C, 100 pF, 1.2 V setting, VIN 3.3 V, 0.1 mA), and ``doc/ldo.rst`` explains why light loads are the hard case.
The trimmed-VOUT row waits for the trim bench and its Monte Carlo, which belong to the trim step.
Two stretch rows miss: PSR at 10 kHz (16.8 dB at ss, 125 C, VIN 2.1 V) and settling (14.5 us at ss, 125 C).
The table gives each row's worst figure at the three corners of the trimmed-VOUT row, over the temperatures and load capacitors of the row.

.. include:: ldo_figures.rst

Second methods
--------------

Each derived figure was checked on a stand-in cell whose answer is known by hand (``tests/test_ldo_benches.py``, cells in ``tests/cases/ldo_benches/``).
The stand-ins are ideal circuits and are never part of a signed-off block.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Figure
     - Stand-in
     - Agreement
   * - pm_deg
     - an amplifier with two poles and an output resistance into the bench's load capacitor, four margins from 35 to 67 deg worked out in the test from its values
     - within 2 deg (0.2 to 0.4 deg low)
   * - psr_db
     - a known fraction of VIN at the amplifier's output, divided by the loop
     - to 1e-4 dB
   * - dropout_mv
     - VOUT 200 mV below VIN behind 5 ohm, 250 mV by the row's definition
     - exact
   * - line_mv_per_v, load_mv_per_ma
     - VOUT that falls with VIN and with load, printed as the positive hand magnitude
     - exact
   * - undershoot_mv, settle_us
     - an ideal source behind a resistor into a capacitor that charges and discharges through different resistances, so the two edges settle at different times
     - to the hand value, and a swapped edge fails
   * - step_mv
     - VOUT as a known function of the code, with one wider step at 7 to 8
     - exact, which fixes the bit order and the sign
   * - shutdown_ua, pg_below_vin_mv
     - a current and a gate offset that decay from EN with 100 us, twice the current at 1.2 V
     - to 0.1 %, so a window taken before the edge or a swapped setting fails

Run time
--------

One run of each bench on the schematic was timed at tt, 27 C, single-threaded, with nothing else running (commit 517904b, ``letra.ldo_sim.bench``).
The rows ask for 15 runs of dc and ladder (five corners at three temperatures) and 30 of loop, step and shutdown (two load capacitors each).
The loop bench with its seven loads and the shutdown bench were timed in the same way at commit 77c46ed.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - One run
     - Runs
     - Core-minutes
   * - dc
     - 19.0 s
     - 15
     - 4.8
   * - loop
     - 27.5 s
     - 30
     - 13.8
   * - step
     - 13.2 s
     - 30
     - 6.6
   * - ladder
     - 10.0 s
     - 15
     - 2.5
   * - shutdown
     - 9.7 s
     - 30
     - 4.9
   * - total
     -
     - 120
     - 32.6

The whole regulator sign-off took 397 s of wall time on 8 cores at commit 77c46ed.
This replaces the plan's 30 core-minutes for the regulator's benches on the schematic. The extracted netlist and the trim bench will add to it, and are timed when they are written.

``.ci/run`` on a fresh clone with an empty HOME took 624 s on this machine's 8 cores and 1717 s under ``taskset -c 0,1`` (commit 0abdff0), both green and within the 60 minutes of the plan.
With the pairs, mirrors, MiM arrays, ladders and pnps of the third step and their range corners (115 cells in ``signoff/primitives.toml``) it took 1210 s under ``taskset -c 2-7`` while other runs shared the machine, and 2390 s under ``taskset -c 0,1`` (commit fc06689), both green.
With the shutdown bench and the loop bench's seven loads it took 1031 s under ``taskset -c 2-7`` (commit 46adb0e) and 2416 s under ``taskset -c 0,1`` (commit d03a4f8, the same benches), each while the other ran, both green.
