Design review
=============

These tables hold every fault found in the LETRA plan, with its fix and the test or run that covers it.
No limit was eased for any of them.
The project is at the first step of its order of work (MOS finger arrays and guard rings), so for the regulator and the SRAM the fixes exist only as rules in the plan, in ``doc/ldo.rst`` and in ``doc/sram.rst``.
Each such row names the key on ``signoff/pending`` that holds it until the part is built.

First review of the plan
------------------------

The plan was reviewed for ordinary operation, for limits and mode changes, and for budgets.
Those findings were worked by hand and with short ngspice probes of the sky130A models, and the figures in the rows below come from those probes and from the plan, not from runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Quiescent current at ff, low resistance, 125 C and no load. The budget missed the PMOS mirror diode of the current amplifier and assumed the bias grows by a third, where a beta multiplier grows by 1.75 to 1.9 times, so the total could reach 103 to 140 uA against 100 uA.
     - blocks the quiescent row
     - Every branch recounted, current amplifier input at 0.5 uA with its mirror output as the only load of the second stage, bleeder at most 15 uA. Plan total 43 uA typical, about 81 uA at the worst corner. The bias start-up senses the PMOS side.
     - Not built yet (``ldo:spec:quiescent``). The sizing code's IQ at that corner is to be compared with an operating point of the schematic, then the row runs on the extracted block.
   * - 2
     - Phase margin at VIN 3.3 V, no load, CL 100 pF. Bleeder and ladder give about the same current per picofarad as the design in A 0.18 um CMOS Internally-Compensated Low-Dropout Voltage Regulator, which reports 12 and 2 degrees there (section 4.3).
     - blocks the phase-margin row
     - Unity-gain frequency at no load placed near a fifth of the output pole at 125 C. The sizing code must show 50 degrees before the schematic is drawn, and a load-following current-amplifier bias is the fallback if undershoot then fails.
     - Not built yet (``ldo:spec:phase_margin``). The sizing code is to be compared with the loop bench on the schematic at this point.
   * - 3
     - Trim result on an end code. A plain search always stops on one side, so a sample on code 15 with a residual of -0.5 to -7.6 mV was called out of range.
     - blocks trim acceptance
     - The nearer of the last code and its neighbour is kept. A result is out of range only when an end code's error beyond the end exceeds half a step.
     - Not built yet (``ldo:spec:trimmed_vout``). Tests of ``letra.trim`` with planted offsets landing on codes 0 and 15, and one step beyond each end.
   * - 4
     - Opened trim tap escapes. With an odd tap open the search tries it only as its last bit and ends one code away, inside the limit.
     - blocks fault acceptance
     - The patch opens the tap of code 8, which every search tries first, and two fault entries hold it to the trimmed-VOUT and trim-step rows.
     - Not built yet (``letra:fault:trim_tap_open``).
   * - 5
     - Signed regulation figures. The sign-off command fails a figure that meets a lone maximum only by being negative, and load regulation is negative in every working regulator.
     - blocks line regulation on a good design
     - The dc bench prints magnitudes and the datasheet gives the signs.
     - Not built yet (``ldo:spec:line_regulation``, ``ldo:spec:load_regulation``). A dc-bench test on a stand-in whose VOUT falls with VIN, against the hand value.
   * - 6
     - Trim window lopsided and input pair too small. VOUT goes as 1/N, so taps 242 to 257 reach +59.5 and -49.0 mV, and a 10 um2 pair leaves the short side at 2.7 sigma.
     - degrades the trimmed-VOUT row, fails it with the small pair
     - Windows placed to balance both ends, input devices of about 40 um2 for a sigma at VOUT of 10 mV or less, and the short side at least 4.5 sigma, printed by the sizing code.
     - Not built yet (``ldo:spec:trimmed_vout``, ``ldo:spec:trim_step``). The ladder bench's end codes against the sizing code, and the trim Monte Carlo.
   * - 7
     - CI time. About 375 regulator runs at 3 s of model loading each, long transients and serial extractions gave 57 to 78 minutes on 8 cores and over 120 on 2.
     - blocks acceptance (CI within 60 minutes)
     - Budget of 100 core-minutes, one ngspice process per bench looping its cases, transients that stop once their figure is settled, and the regulator's extraction reused by the SRAM where the command allows.
     - Bench times are to be measured on the schematic when each bench is written, and ``.ci/run`` timed on two cores at the first landing of each configuration. No timing is recorded yet (``letra:review:ci_time``).

The first review did not reach start-up, SEL switching, the undershoot at CL = 0, the SRAM at 1.2 V and run times on extracted netlists.
Start-up and SEL switching are now covered by case 8 below.
The undershoot row already runs at CL of 0 and 100 pF, and the pattern row on both settings, so those two are covered by locked rows once the blocks exist.

Second review of the plan
-------------------------

The second review was done by reading the plan and the specification, and nothing was simulated.
Both blocks it concerns are not built, so no simulation could show these cases yet.
Each was checked again by reading and by hand arithmetic, as below, and all three hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8
     - Start-up overshoot. With VOUT at 0 V the first stage saturates when EN rises and the pass gate is driven towards GND. At 100 pF, 15 pC lifts VOUT from 1.8 to 1.95 V, which takes 15 ns at 1 mA and under 1 ns at 17 mA, while a loop at 0.1 to 0.2 MHz needs about 1 us to take over. Back from 3.3 V to 1.8 V on 16.7 uA takes 9.0 us (8.6 us with the ladder taken as a resistor). No row bounds the peak and no bench starts the regulator.
     - can overstress every thin-oxide device of the SRAM, and no row sees it
     - VOUT must stay below 1.95 V for EN and VIN start-up, a SEL change and a 10 to 0.1 mA load release, at every corner, VIN 3.3 V, both settings and CL of 0 and 100 pF. A soft start or an output clamp is chosen with the new startup bench. The SEL change was added while checking the case, because it saturates the amplifier in the same way.
     - Not built yet (``letra:review:startup_overshoot``). Planned rows ``startup_peak`` and ``release_peak``, described in ``doc/ldo.rst``.
   * - 9
     - SRAM judged without mismatch. The pattern bench has identical latch halves, so a sense enable at a 10 mV split passes. With an offset sigma of 15 mV, one column in four misreads each data value (one in two misreads one of them), and 99.6 % of 8-column arrays have such a column. Bitcell read and write under mismatch are not tested at all.
     - yield loss that no row sees
     - Bitline split at sense enable above five sigma of the sense-amplifier offset at every corner, and fixed-seed Monte Carlo of the offset and of bitcell read and write at 1.8 and 1.2 V.
     - Not built yet (``letra:review:sram_mismatch``). Planned rows ``sense_offset``, ``sense_split``, ``bitcell_read`` and ``bitcell_write``, described in ``doc/sram.rst``.
   * - 10
     - SRAM without ports, decoder or timing. The plan names only the array periphery, and the pattern uses words 0 and 7 only, which differ in all three address bits, so a decoder that reads one bit passes while word 1 overwrites word 0. The regulator's logic inputs swing to VIN, and nothing stops that level from reaching the array.
     - the block can't be used as specified, and a decoder fault or an input overstress escapes
     - Port table with levels at the array's supply, one-cycle read and write timing, decoder and timing control inside the block, and a test that writes different data to all eight words and reads every word back.
     - Not built yet (``letra:review:sram_ports``). Planned rows ``all_words`` and ``all_words_coverage``, described in ``doc/sram.rst``.

Review of the architecture additions
------------------------------------

Not yet held.
