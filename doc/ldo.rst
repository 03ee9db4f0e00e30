letra_ldo regulator
===================

letra_ldo is an internally compensated PMOS low-dropout regulator.
It takes 2.1 V to 3.3 V at VIN and gives 1.8 V or 1.2 V at up to 10 mA, to supply letra_sram8x8 and other thin-oxide logic.
It follows the topology of the thesis A 0.18 um CMOS Internally-Compensated Low-Dropout Voltage Regulator, with a current amplifier in the Miller path (sections 2.7.1 and 3.5), redrawn for sky130A.

.. note::

   The regulator has its xschem schematic in ``ldo/``, its hand sizing (``ldo_sizing``) and its benches on the schematic (``ldo_benches``), and no layout yet.
   This page describes the plan, and every number on it is a plan value until the sizing note and the benches replace it.
   The whole block stands on ``signoff/pending`` under ``ldo:*``.

Design
------

A PMOS-input error amplifier compares the reference VREF (0.600 V) with a tap of a res_high_po ladder and drives the gate of a pfet_g5v0d10v5 pass array between VIN and VOUT.
The ladder hangs from a separate sense pin VSENSE, which the user ties to VOUT at the load.
A MiM capacitor Cc carries the rate of change of VSENSE into an NMOS current amplifier of gain A_I (about 20).
Its output is mirrored onto the pass gate, so the gate sees roughly A_I times Cc and the output pole is split from the gate pole without a large capacitor.

Every device that can see VIN is a 5 V device (nfet_g5v0d10v5, pfet_g5v0d10v5, or nfet_05v0_nvt where a threshold near zero is needed).
Thin-oxide devices appear only in the SRAM, behind this regulator.

We use 0.600 V for VREF, not 1.2 V, because the 1.2 V setting would otherwise need a tap at the top of the ladder with no trim range above it, and because a PMOS pair at 0.6 V common mode still leaves about 0.2 V across its tail source at VIN = 2.1 V, sf and -40 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 2.1 to 3.3 V
     - input, source of the pass array, supply of every internal block
   * - GND
     - supply
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 1.8 V or 1.2 V
     - drain of the pass array, up to 10 mA
   * - VSENSE
     - input
     - VOUT
     - top of the ladder and of Cc, tied to VOUT at the load
   * - VREF
     - input
     - 0.600 V
     - reference, a gate input with no DC current
   * - EN
     - input
     - 0 or VIN
     - high enables the regulator
   * - SEL
     - input
     - 0 or VIN
     - low selects 1.8 V, high selects 1.2 V
   * - TRIM0 to TRIM3
     - input
     - 0 or VIN
     - trim code, TRIM3 is the most significant bit

The logic inputs are referred to VIN, because the regulator has to work before its own output exists.
They must never be wired to inputs of the SRAM, whose gates are thin oxide.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Plan current
   * - bias
     - current reference with a PMOS mirror and res_high_po, start-up sensing the PMOS side
     - 2 uA
   * - error amplifier
     - PMOS pair in its own well, NMOS mirror load, NMOS common-source second stage, Miller capacitor with nulling resistor Rc
     - 4 uA, plus the second stage
   * - current amplifier
     - Cc into a diode-connected NMOS, NMOS mirror of gain A_I, PMOS 1:1 mirror loading the second stage
     - 0.5, 10 and 10 uA
   * - pass array
     - pfet_g5v0d10v5, about 1000 um at L = 0.5 um, in a guard ring
     - up to 10 mA
   * - ladder
     - about 750 res_high_po units with dummies, two groups of 16 taps
     - 1.7 uA at 1.8 V
   * - tap multiplexer
     - five levels of nfet_g5v0d10v5 switches
     - none
   * - bleeder
     - NMOS mirror from VOUT to GND
     - 15 uA at most
   * - enable
     - PMOS pull-up on the pass gate, switches in the bias
     - none

The thesis picks an improved Wilson mirror for the current amplifier (section 3.5).
Its input needs two gate-source drops of a thick NMOS, which leaves no headroom at VIN = 2.1 V, so we use a simple mirror.

Normal operation
----------------

With EN high, the loop holds the selected ladder tap at VREF.
The 1.8 V setting uses a tap near one third of the ladder and the 1.2 V setting a tap near one half.
Each setting has 16 taps around its nominal point, chosen by TRIM3 to TRIM0, with steps of about 7.2 mV at 1.8 V and 6.4 mV at 1.2 V.
Because VOUT goes as 1/N with the tap position N, the window is not symmetric, and the sizing code places it so that both ends have about the same reach.
The code for each setting is found once per part by ``letra.trim``, a successive-approximation search on ngspice operating points that keeps the nearer of the last code and its neighbour.

The bleeder keeps the pass array conducting at no load, for phase margin.
With a load capacitor the loop crosses above 1 MHz, where the pass array acts as an integrator into CL and the phase comes from the path from VSENSE to the pass gate.
The crossing follows the pass array's gm, which grows almost in step with a light load, so the least margin is found at light loads rather than at no load.
At ff, 125 C, 100 pF, VIN 3.3 V and the 1.2 V setting the loop crosses at 1.41 MHz with 57.7 deg at no load, at 3.64 MHz with 49.9 deg at 0.1 mA, and at 10.7 MHz with 62.8 deg at 1 mA (``ldo/benches/loop_point.sp``, commit 77c46ed).
Cd loads the gate up to the corner of Rd and Cd, and Cf's lead only arrives above that corner, so Rd (21.4 kohm) puts it near 5 MHz, below the light-load crossings.
The sizing code must still predict at least 50 degrees at no load for both settings and both CL.

The quiescent budget is 43 uA at tt and 27 C, and about 81 uA at the fast, hot, low-resistance corner where the bias rises by up to 1.9 times.

Enable and start-up
-------------------

When EN is low the bias and the bleeder stop, and a PMOS pulls the pass gate to VIN.
A switch holds the first stage's output V1 at GND, so the second stage can't pull against that PMOS.
The output then decays through the ladder alone.

The shutdown bench (``ldo/benches/shutdown.sp``) drops EN from the enabled state at VIN = 3.3 V with no load and averages the VIN current from 290 to 299 us after the edge.
Over every corner at -40, 27 and 125 C, both settings, it reads 0.04 to 0.11 uA with no load capacitor and 0.26 to 0.53 uA with 100 pF, and the pass gate is within 1.3 mV of VIN (``signoff run signoff/ldo.toml`` at commit ee5ef89).
With 100 pF the output is still falling at that time, and the push branch, which answers a falling VSENSE, still conducts.
The project's own row ``shutdown_current`` in ``signoff/ldo.toml`` holds it to 1 uA.

At start-up the whole loop is driven to its rails.
When EN rises with VOUT at 0 V, the tap is far below VREF, so the first stage saturates and the second stage pulls the pass gate towards GND.
The pass array can then give well over 10 mA into the load capacitor.
The current amplifier opposes a rising VOUT by pushing the gate back up, which limits the slope, but it doesn't bring the first stage out of saturation.
That only happens once the tap passes VREF, and a loop with a unity-gain frequency of 0.1 to 0.2 MHz needs about a microsecond to take control again.
Only 15 pC lifts 100 pF by the 150 mV from 1.8 V to 1.95 V, so this microsecond is far too long.
Once VOUT has overshot, only the bleeder and the ladder pull it down, and from 3.3 V back to 1.8 V into 100 pF that takes about 9 us.

The output feeds thin-oxide devices, so we hold the regulator to this rule:

   VOUT must stay below 1.95 V during start-up, after a load release and after a rise of VIN, at all corners and temperatures, on both settings and with CL of 0 and 100 pF.

The events are:

* EN rising with a 10 ns edge while VIN is at 3.3 V, at no load.
* VIN ramping from 0 to 3.3 V with EN tied to VIN, once in 1 us and once in 100 us, at no load.
  The slow ramp matters, because the regulator spends the first part of it in dropout with the amplifier saturated, and a soft start begun by EN has run out by the time it leaves dropout.
* SEL falling from the 1.2 V to the 1.8 V setting at no load with VIN at 3.3 V, which saturates the amplifier in the same way.
* The load falling from 10 mA to 0.1 mA with a 1 us edge, at VIN 2.1 V and 3.3 V.
  At 2.1 V the pass gate needs 1.23 to 1.44 times the charge it needs at 3.3 V.
* VIN rising from 2.1 V to 3.3 V with a 1 us edge at no load, once the loop has settled.
  The pass gate has to follow by the whole step.

Every event runs at the highest trim code whose mismatch-free VOUT is at most 15 mV above the setting, because the trimmed-VOUT row lets a part settle that high.
For the same reason the sizing code evaluates equation 3.27 of the thesis with a spike of 135 mV, not the 200 mV of the undershoot row, and with the gate charge of a 10 to 0.1 mA release at VIN 2.1 V, ss and 125 C.

Neither a soft start nor a clamp is chosen yet.
One candidate is a third input device beside the reference side of the PMOS pair, whose gate follows a ramp started by EN, so the loop regulates to the lower of the ramp and VREF.
The other is a comparator on VSENSE that pulls the pass gate up when VOUT rises a fixed amount above its setting.
The start-up bench decides between them.

Verification
------------

The binding and stretch rows of the specification are in ``signoff/ldo.limits.toml``, and ``signoff/ldo.toml`` judges them on the extracted regulator.
The rule above is not in the locked specification, so it goes into ``signoff/ldo.toml`` as the project's own rows, printed by one new bench and by the step bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Prints
   * - dc
     - operating points and DC sweeps of VIN and load
     - dropout_mv, iq_ua, line_mv_per_v, load_mv_per_ma (magnitudes)
   * - loop
     - AC with a Tian probe between VOUT and VSENSE, and AC from VIN
     - pm_deg, psr_db
   * - step
     - transient, 0.1 to 10 mA and back with 1 us edges
     - undershoot_mv, settle_us, release_peak_v
   * - startup
     - transient of the EN, VIN and SEL events above
     - vout_peak_v, one per event
   * - ladder
     - operating points over all 16 codes of each setting
     - step_mv
   * - shutdown
     - transient from the enabled state, EN falling
     - shutdown_ua, pg_below_vin_mv
   * - trim
     - command bench calling ``letra.trim`` for one corner and sample
     - vout_error_mv

The planned rows are ``startup_peak`` on ``startup.vout_peak_v`` and ``release_peak`` on ``step.release_peak_v``, both with a maximum of 1.95 V, at -40, 27 and 125 C and CL of 0 and 100 pF.
The step bench prints ``release_peak_v`` at VIN 2.1 and 3.3 V.
Until the regulator exists, the rule is held on the pending list as ``letra:review:startup_overshoot``, with ``letra:review:release_charge`` and ``letra:review:line_step`` for the release at low VIN and the rise of VIN.
The peak is a plain maximum of VOUT over the transient.
Its measurement is checked once on a stand-in, a known current pulse into 100 pF, whose peak is the charge over the capacitance.
The startup bench is not in the plan's CI budget yet, and its time is to be measured on the schematic when it is written.
