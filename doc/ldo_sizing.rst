Hand sizing of letra_ldo
========================

The regulator's device sizes come from ``letra/sizing.py``.
It counts the operating point by hand from the branch currents, reads every small-signal value off the probe tables in ``letra/data/devices.toml`` at that point, and writes ``ldo/sizes.toml``, from which every schematic in ``ldo/`` takes its sizes.
``python -m letra.sizing`` prints the report, and ``doc/ldo_sizing.txt`` is that report as it was run at commit b160e2f (``python -m letra.sizing --out doc/ldo_sizing.txt``).
The command exits with 1 while a requirement below is not met.

Circuit
-------

The blocks are those of the plan, with these sizes and changes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - As sized
   * - bias
     - A PTAT beta multiplier and a VSG/R core summed into the PB diode (``ldo/probes/bias_recommended.sp``), chosen over the native-NMOS beta multiplier by the probe in ``ldo/probes/bias_results.txt``. The unit current (one pfet_g5v0d10v5 of W 8 um, L 4 um from PB) is 2.0 uA at tt, 27 C and grows at most 1.157 times (sf, res low, 125 C), against 1.96 for the PTAT multiplier alone.
   * - error amplifier
     - A tail of one unit, an input pair of W 40 um, L 2 um (80 um2 each) and an NMOS mirror load of W 3 um, L 8 um. The second stage is ten copies of the load device, so it runs at 10 uA with the first stage's density. A 20 pF Miller capacitor and a res_high_po nulling resistor of 1/gm2 plus the resistance that puts the zero at 290 kHz.
   * - current amplifier
     - Cc of 2.5 pF into an NMOS diode fed with a quarter unit (a unit-wide PMOS four units long), a gain of 20 and a PMOS 1:1 mirror into the pass gate. A gate damping network (3.2 kohm res_high_po in series with 20 pF to VIN) damps the ring of the current amplifier's own loop, which the plan does not have.
   * - pass array
     - 148 fingers of W 5 um, L 0.5 um, sized for 10 mA at 300 mV with the gate at 0.1 V at the weakest corner (sf, 125 C).
   * - ladder
     - 750 res_high_po units of W 0.35 um, L 1 um. A unit of the planned 1.4 kohm would be mostly the 960 ohm head, so units keep 1 um of body, and the ladder draws 1.2 uA at 1.8 V.
   * - bleeder
     - 15 uA from VOUT, a 15/16 unit copy mirrored eight times.

Results
-------

The report gives each of the figures below at every corner and temperature it names.
The loop table is at tt, because the model's agreement with the schematic was checked there.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Sizing
     - Requirement
   * - dropout, worst (sf, 125 C)
     - 299 mV
     - 300 mV
   * - IQ at tt, 27 C, and worst (ff, -40 C, VIN 3.3 V)
     - 45.2 and 52.0 uA
     - 85 uA (review finding 1)
   * - offset sigma at VOUT before trim
     - 7.2 mV at 1.8 V, 4.8 mV at 1.2 V
     - 10 mV (finding 6)
   * - shorter side of each trim window
     - 51.9 mV (7.3 sigma) at 1.8 V, 46.5 mV at 1.2 V
     - 4.5 sigma (finding 6)
   * - least phase margin by the model, tt at 27 and 125 C
     - 64.9 deg
     - 50 deg (finding 2)
   * - undershoot of the 0.1 to 10 mA step, 1 us edge, by the model
     - 870 to 1250 mV
     - 200 mV

Model against the schematic
---------------------------

The same points were simulated on the netlisted schematic with ``ldo/benches/op.sp``, ``ldo/benches/loop_point.sp`` and ``ldo/benches/step_point.sp`` (``tests/test_sizing.py``, commit b160e2f, tt unless named).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Point
     - Sizing
     - Schematic
     - Agreement
   * - IQ at no load, VIN 3.3 V, 27 C
     - 45.2 uA
     - 42.7 uA
     - within 15 %
   * - phase margin, 125 C, VIN 3.3 V, 1.2 V, no load, 100 pF
     - 87.7 deg
     - 88.2 deg
     - within 8 deg
   * - phase margin, 125 C, VIN 3.3 V, 1.8 V, no load, 100 pF
     - 93.6 deg at 255 kHz
     - 69.0 deg at 83 kHz
     - missed
   * - phase margin, 27 C, VIN 3.3 V, 1.8 V, 1 mA, 100 pF
     - 70.2 deg
     - 70.9 deg
     - within 8 deg
   * - phase margin, 27 C, VIN 3.3 V, 1.8 V, 10 mA, no load capacitor
     - 87.9 deg at 53 MHz
     - 62.3 deg at 53 MHz
     - missed
   * - undershoot, VIN 2.1 V, no load capacitor
     - 1250 mV
     - 2760 mV
     - missed

At the hard point of finding 2 the loop gain stays within 2 dB of one from 80 to 250 kHz, so the model, 0.5 dB high there, reads its margin at 255 kHz where the schematic reads it at 83 kHz.
Near 50 MHz the model has no junction capacitance and no distributed gate of the pass array, and its margins there read 20 to 25 degrees high.
Both are listed misses of ``tests/test_sizing.py``.

Load step
---------

The load step is where the design does not yet hold.
A falling VOUT draws current out of the current amplifier's NMOS diode, so the amplifier can lower its push into the pass gate by no more than its 10 uA bias, and the gate then slews on the second stage's current into the Miller capacitor and the damping capacitor.
In the schematic the output collapses (2.76 V with the ideal current load of the bench).
The model, with the pass array's current taken off its table and the rest linear about the step's start, predicts 0.87 to 1.25 V. An earlier choice with a 10 pF Miller capacitor and 8.6 pF of damping gave 0.66 to 0.98 V by the model, but only 49 degrees on the schematic's loop probe at the hard point of finding 2, and a Miller capacitor of 1 pF still leaves 2.5 V on the schematic (design review row 38).
The next step is a current amplifier whose input senses a falling VOUT with a PMOS diode, so that its push into the gate grows with the step rather than being capped by its bias, or the load-following bias of the plan.
Until then the undershoot row, and the step bench that measures it, stay on ``signoff/pending``.
