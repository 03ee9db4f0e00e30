Hand sizing of letra_ldo
========================

The regulator's device sizes come from ``letra/sizing.py``.
It counts the operating point by hand from the branch currents, reads every small-signal value off the probe tables in ``letra/data/devices.toml`` at that point, and writes ``ldo/sizes.toml``, from which every schematic in ``ldo/`` takes its sizes.
``python -m letra.sizing`` prints the report, and ``doc/ldo_sizing.txt`` is that report as it was run at commit 77c46ed (``python -m letra.sizing --out doc/ldo_sizing.txt``).
The command exits with 1 while a requirement below is not met.

Circuit
-------

The blocks are those of the plan, with the sizes and changes below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - As sized
   * - bias
     - A PTAT beta multiplier and a VSG/R core summed into the PB diode (``ldo/probes/bias_recommended.sp``), chosen over the native-NMOS beta multiplier by the probe in ``ldo/probes/bias_results.txt``. The unit current (one pfet_g5v0d10v5 of W 8 um, L 4 um from PB) is 2.0 uA at tt, 27 C and grows at most 1.157 times (sf, res low, 125 C), against 1.96 for the PTAT multiplier alone.
   * - error amplifier
     - A tail of one unit, an input pair of W 40 um, L 2 um (80 um2 each) and an NMOS mirror load of W 3 um, L 8 um. The second stage is seven copies of the load device, so it runs at 7 uA with the first stage's density. A 1.8 pF Miller capacitor and a 115 kohm res_high_po nulling resistor (1/gm2 plus the resistance that puts the zero at 910 kHz).
   * - current amplifier
     - Cc of 2.8 pF into an NMOS diode fed with a quarter unit (a unit-wide PMOS four units long), a gain of 20 and a PMOS 1:1 mirror of W 12 um into the pass gate, 10 uA.
   * - push branch
     - Cc2 of 12 pF into a PMOS diode biased with a quarter unit, mirrored six times into an NMOS 1:1 mirror that sinks 3 uA from the pass gate. A falling VSENSE raises this sink exponentially, where the current amplifier can lower its push by no more than its bias.
   * - gate network
     - Cf of 1.4 pF from VSENSE to the pass gate, and Rd of 21.4 kohm with Cd of 1.4 pF from the gate to VIN, which damp the current amplifier's own loop through the gate and the output. Rd puts the corner of Cd near 5 MHz, below the loop's crossings at light loads with 100 pF (``doc/ldo.rst``).
   * - pass array
     - 148 fingers of W 5 um, L 0.5 um, sized for 10 mA at 300 mV with VOUT 1 % low and the gate at 0.1 V at the weakest corner (sf, 125 C).
   * - ladder
     - 750 res_high_po units of W 0.35 um, L 1 um. A unit of the planned 1.4 kohm would be mostly the 960 ohm head, so units keep 1 um of body, and the ladder draws 1.2 uA at 1.8 V.
   * - bleeder
     - 27 uA from VOUT, a 15/16 unit copy mirrored fourteen times. The plan's 15 uA assumed a bias that grows 1.9 times; with the chosen bias the budget allows more, and the larger bleeder raises the pass array's gm at no load.

Cc by the thesis's equation 3.27, for the full 10 mA step, a 200 mV spike and the pass gate's capacitance at tt, 27 C, comes to 2.73 pF, close to the 2.8 pF chosen.
The compensation values were chosen by simulating the netlist at a fixed set of 16 hard cases and three load steps, and were then checked over every case below.

Results
-------

The report gives each figure at every corner and temperature it names, and its loop table at tt (``--corner`` moves it).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Sizing
     - Requirement
   * - dropout, worst (sf, 125 C)
     - 299.5 mV
     - 300 mV
   * - IQ at tt, 27 C, and worst (ff, -40 C, VIN 3.3 V)
     - 60.9 and 70.2 uA
     - 85 uA (review finding 1)
   * - offset sigma at VOUT before trim
     - 7.2 mV at 1.8 V, 4.8 mV at 1.2 V
     - 10 mV (finding 6)
   * - shorter side of each trim window
     - 51.9 mV (7.3 sigma) at 1.8 V, 46.5 mV (9.8 sigma) at 1.2 V
     - 4.5 sigma (finding 6)
   * - least phase margin by the model, tt at 27 and 125 C
     - 54.1 deg
     - 50 deg (finding 2)
   * - undershoot of the 0.1 to 10 mA step, 1 us edge, tt, 27 C, by the model
     - 127 to 170 mV
     - 200 mV

``review/ldo_sweep.py`` runs the loop and step benches of ``ldo/benches`` and the events of ``review/ldo_events.sp`` on the netlist over the five corners, three temperatures and CL of 0 and 100 pF, as the sign-off composes them, and lists the worst cases with their labels (840 loop cases over both VIN, both settings and loads of 0, 0.05, 0.1, 0.2, 0.5, 1 and 10 mA, 120 load steps and 60 event runs).
Its runs set ngspice's HSPICE mode (ngbehavior=hsa), as the kit's spinit does for the sign-off's runs, so both give the same figures.
The model's loop table covers only 0, 1 and 10 mA, and the least margin on the schematic lies between them, at 0.1 mA (``doc/ldo.rst``).

At commit 77c46ed (``review/ldo_sweep.py --jobs 8``) the least phase margin was 50.0 deg (ff, 125 C, VIN 3.3 V, 1.2 V, 0.1 mA, 100 pF) and the largest undershoot 181.7 mV (sf, 125 C, VIN 2.1 V, 1.8 V, no load capacitor), against the specification's 45 deg and 200 mV.
The same run gives the release edge's overshoot, 343.5 mV at worst (ss, 125 C, VIN 3.3 V), which no row judges, and the settling after the rising and falling edges, 12.8 and 14.5 us at worst (ss, 125 C, VIN 2.1 V, 100 pF), which miss the 10 us stretch row.

Model against the schematic
---------------------------

The same points were simulated on the netlisted schematic at commit 77c46ed with ``ldo/benches/op.sp``, ``ldo/benches/loop_point.sp`` and the first case of ``ldo/benches/step.sp`` (tt unless named), and the sizing column is the report at the same commit.
``tests/test_sizing.py`` repeats the IQ points, the two 125 C loop points and the undershoot, with the tolerances in the last column.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Point
     - Sizing
     - Schematic
     - Tolerance
   * - IQ at no load, VIN 3.3 V, 27 C
     - 60.9 uA
     - 58.3 uA
     - 15 %
   * - IQ at no load, VIN 3.3 V, ff, -40 C
     - 70.2 uA
     - 65.7 uA
     - 15 %
   * - phase margin, 125 C, VIN 3.3 V, 1.8 V, no load, 100 pF
     - 61.1 deg
     - 62.8 deg
     - 8 deg
   * - phase margin, 125 C, VIN 3.3 V, 1.2 V, no load, 100 pF
     - 56.2 deg
     - 58.2 deg
     - 8 deg
   * - phase margin, 27 C, VIN 2.1 V, 1.8 V, no load, 100 pF
     - 60.4 deg
     - 65.3 deg
     -
   * - phase margin, 27 C, VIN 3.3 V, 1.8 V, 10 mA, no load capacitor
     - 94.6 deg at 2.8 GHz
     - 86.5 deg at 2.6 GHz
     -
   * - undershoot, VIN 2.1 V, no load capacitor
     - 170 mV
     - 149 mV
     - 30 %

With no load capacitor the loop crosses in the GHz range through Cf and the pass array, where the model has no junction capacitance and no distributed gate.
That figure is left to the loop bench of the next step.

Load step
---------

The first schematic of this step lost its output in the load step (2.76 V with the ideal current load of the bench).
A falling VOUT draws current out of the current amplifier's NMOS diode, so the amplifier can lower its push into the pass gate by no more than its 10 uA bias, and the gate then slewed on the first stage's current into a 20 pF Miller capacitor, which also pulled the second stage's gate the wrong way.
Three changes made the step hold.
The push branch adds a sink on the gate that grows with the step.
Cf couples the fall of VOUT straight into the gate.
The Miller capacitor and the damping capacitor are 1.8 and 1.4 pF, against 20 pF each in the first schematic.
The phase margin at no load with 100 pF is kept by the larger bleeder and by Cf, which splits the output pole from the gate.
The model follows the step with the pass array, the second stage, the push branch and the current amplifier taken off their probe tables and the rest linear about the step's start.
