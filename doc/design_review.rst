Design review
=============

These tables hold every fault found in the LETRA plan, with its fix and the test or run that covers it.
No limit was eased for any of them.
The project has drawn its primitives and the regulator's schematic (the first three steps of its order of work), so for the regulator's layout and for the SRAM the fixes exist only as rules in the plan, in ``doc/ldo.rst`` and in ``doc/sram.rst``.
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

This review covers only what ``doc/ldo.rst`` and ``doc/sram.rst`` added after the second review, which is the peak rule of the regulator with its events and benches, and the ports, timing, mismatch rules and words bench of the memory.
Neither block is built, so nothing of the project was simulated.
The figures below come from hand arithmetic and from short ngspice 45 probes of single sky130A devices in the kit's combined library (under $PDK_ROOT, one thread), run at the corners and temperatures each row names.
The probe decks and the read-current results are kept in ``review/probes/``, and each was run with ``ngspice -b DECK`` (the pass array probes ``pass_*.sp`` and ``qg_*.sp``, the read-current probes ``rd_*.sp`` and the seeding probes ``det*.sp``, ``keep.sp`` and ``mc_try.sp``).
Device sizes that the plan does not fix yet are stated in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Load release sized for the undershoot and run at one VIN. The plan sizes Cc by equation 3.27 of A 0.18 um CMOS Internally-Compensated Low-Dropout Voltage Regulator (section 3.5), whose charge model gives a release the same spike as a load step, and the only spike limit the plan has is the 200 mV of the undershoot row, which would put VOUT at 2.0 V. The rule runs the release at VIN 3.3 V only. A probe of the pass array (pfet_g5v0d10v5, 200 fingers of 5 by 0.5 um, drain at 1.8 V) needs 0.91 pC of gate charge to go from 10 mA to 0.12 mA (0.1 mA of load plus 16.7 uA of bleeder and ladder) at VIN 2.1 V, ss and 125 C, against 0.63 pC at 3.3 V, and 1.23 to 1.44 times as much at 2.1 V at every corner and temperature. The bench also settles within half a step of 1.800 V, while the trimmed-VOUT row lets a part settle at 1.815 V.
     - a release can take VOUT above 1.95 V at VIN 2.1 V while the planned row passes
     - Equation 3.27 is evaluated with the gate charge at VIN 2.1 V, ss and 125 C, and a spike of 135 mV (1.95 V less 1.815 V). release_peak is printed at VIN 2.1 and 3.3 V, which the step bench runs anyway. Every peak event runs at the highest trim code whose mismatch-free VOUT is at most 15 mV above the setting.
     - Not built yet (``letra:review:release_charge``). The sizing code's spike is to be compared with release_peak on the schematic at VIN 2.1 V, ss and 125 C.
   * - 12
     - Rise of VIN in regulation. No event moves VIN once the loop has settled. At no load the pass array's VSG is only 32 to 40 mV lower at VIN 3.3 V than at 2.1 V (same probe, every corner and temperature), so a step from 2.1 to 3.3 V must lift the pass gate by 1.23 to 1.24 V, against 0.40 to 0.76 V in a load release. Gate capacitance that is not tied to VIN must be charged through that swing by the current amplifier, from a rising VOUT, because the loop at 0.1 to 0.2 MHz can't act within a 1 us edge. The pass array gives 0.20 pF of it (gate to drain, ss, 27 C), and the second stage adds its drain and its Miller capacitor. Beyond about 1.4 pF of such capacitance the step needs more charge than the worst release, so a design can pass every listed event and still exceed 1.95 V.
     - a supply step inside the input range can overstress the SRAM, and no row sees it
     - A fifth event in the startup bench, VIN rising from 2.1 to 3.3 V with a 1 us edge at no load after the loop has settled, on both settings and at CL of 0 and 100 pF, printed under startup_peak.
     - Not built yet (``letra:review:line_step``).
   * - 13
     - Bitcell mismatch judged by a count. bitcell_read and bitcell_write pass a corner when none of its 40 samples fails. A cell that fails in 1 % of samples passes a corner with a probability of 0.99^40 = 67 %, while 47 % of 64-cell arrays then hold a failing cell. At 0.1 % the row passes 96 % of the time and 6 % of arrays are lost.
     - yield loss that the planned rows pass
     - Each sample prints its read SNM and its write margin for both stored values, and the rows take the mean over the standard deviation of the 40 values, which must be at least 4.5. Over two failure modes and 64 cells that loses about 4 arrays in 10 000.
     - Not built yet (``letra:review:bitcell_yield``). The planned rows bitcell_read and bitcell_write change figure and limit.
   * - 14
     - Split measured on a nominal cell. sense_split is printed by the pattern and words benches, whose cells carry no mismatch, but the split at sense enable follows the read current of the cell being read. A probe of an assumed cell (nfet_01v8 access device of 0.42 by 0.15 um in series with a 0.84 by 0.15 um pull-down, bitline and wordline at VDD, 200 samples each of tt_mm, ss_mm and fs_mm at -40, 27 and 125 C) gives a read-current sigma of 15 to 25 % of the mean at 1.2 V and 7.6 to 8.8 % at 1.8 V. With the nominal split at exactly five offset sigmas, a Monte Carlo of the two spreads over 8 columns of 8 cells finds a misreading cell in 11 % of arrays at fs, -40 C and 1.2 V, against about 5 in a million for the rule as meant. The benches also print one split per read, which either leaves out seven columns or picks a worst inside the bench.
     - yield loss at 1.2 V that the planned row passes
     - The bitcell mismatch bench holds the wordline for the sense-enable delay that the words bench measures at the same corner and supply, and prints the split of every sample. A new row cell_split requires the mean split over the root sum of squares of its standard deviation and the offset budget to be at least 5. sense_split is printed once per read and column.
     - Not built yet (``letra:review:weak_cell_split``).
   * - 15
     - Mismatch samples in ngspice. The kit draws its mismatch when a deck is parsed, and a probe of the two-device deck above in tt_mm showed three traps. With ``.option seed`` in the deck every mc_source parses again with the same seed, so 12 samples came out identical and an offset taken as a sigma would read 0. The sample drawn at loading ignores setseed and changed from run to run. alterparam with reset, the plan's way of looping cases, draws a new sample, so a search built on it would see new mismatch at every step, while alter keeps the sample. One run per sample, as the offset bench is written, also makes 400 model loads at five corners and two supplies, or 20 core-minutes at the plan's 3 s each, against 22 for every SRAM bench and the fault. A run of 200 samples drawn with mc_source took 8.7 s, against 5.2 s for a single operating point.
     - a Monte Carlo row can pass on one repeated sample, and the CI time is exceeded
     - One ngspice process per corner and supply, with no seed option in the deck. It calls setseed with the fixed seed, then reset to drop the sample drawn at loading, and draws each of the 40 samples with reset or mc_source. A search alters sources and never uses alterparam with reset inside a sample. A test of each Monte Carlo bench checks that its samples differ and repeat exactly in a second run.
     - Not built yet (``letra:review:mismatch_runs``, run time under ``letra:review:ci_time``).

We also checked the following and found them to hold.
The words bench writes eight different bytes in each pass, every cell stores both values (bits 3 and 7 are 0 in the first pass and 1 in the second), and its two passes compare exactly the 128 bits that all_words_coverage asks for.
A decoder that merges two addresses shows either as the later word read from the earlier one or as a zero split in sense_split.
The peak stand-in (a known charge into 100 pF) is a sound check of the peak measurement.
The port levels, the ban on driving the array from VIN, EN, SEL or TRIM, and the inverter pairs of the benches agree with the 1.95 V rating.
One sentence of ``doc/sram.rst`` is wrong. With a 50 ns cycle, a 50 % duty cycle and inputs changed at the falling edge, setup and hold are half a cycle (25 ns) each, not a quarter cycle.

Primitive arrays at random sizes
--------------------------------

A draw of 61 random sizes of mos_array, guard_ring and ringed_array, signed off with ``signoff run`` outside CI, found sizes that the generator accepted and the kit's decks refused, and arrays above the wiring-loss limit.
Those sizes, and the corners of the range that the generator now states, are listed in ``signoff/primitives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - li.5 in KLayout and Magic on 15 of 45 arrays. With w or sd_height an odd multiple of 5 nm, the centre of a licon column fell half-way between grid points, and the cuts and their li were rounded to different points once the array was moved into its cell.
     - blocks DRC of accepted sizes
     - Every halving takes the lower half on the grid, so a shape and its cuts stay on the same point under any move.
     - The 13 listed arrays and 3 ringed arrays of the draw, and the ``_odd`` corner of every device type, in ``signoff/primitives.toml``. Three further draws of 60 sizes each (``review/draw_sizes.py`` with seeds 1, 2 and 3) passed DRC and LVS.
   * - 17
     - m2.3ab on 2 arrays. With a source and drain height above about 6.3 um the two met2 buses of a row grew wider than 3 um and were placed 0.275 um apart.
     - blocks DRC of accepted sizes
     - Each bus is rounded down, so 0.28 um stays between them.
     - ``letra_mos_nfet_01v8_w8745_l3735_9x3`` and ``letra_mos_pfet_01v8_w8565_l1545_4x2``.
   * - 18
     - diff/tap.14 and hvntm.1 in Magic on 3 thick-oxide arrays with widened source and drain and one contact column. The diffusion left standing between the gates was 0.25 um wide, and Magic's hvntm grown around it was 0.62 um.
     - blocks DRC of accepted sizes
     - The gap from the gate to the contact grows until the standing diffusion is 0.29 um (diff/tap.14), or 0.33 um on thick NMOS, whose hvntm then reaches 0.7 um.
     - ``letra_mos_nfet_g5v0d10v5_w8475_l1555_8x3``, ``letra_mos_pfet_g5v0d10v5_w1245_l3915_12x3`` and ``letra_ringed_pfet_g5v0d10v5_w8890_l2710_9x2``.
   * - 19
     - m1.3ab and met1.3b on the ``_largest`` corner of every device type. Eight contact columns at l 8 um gave met1 stripes 3.29 um wide, which then needed 0.28 um to the G strap and the tap strips.
     - blocks DRC of accepted sizes
     - Stripes stop at 3 um wide.
     - The ``_largest`` corners in ``signoff/primitives.toml``.
   * - 20
     - mos_wiring_loss above 5 % on arrays with short l on long rows or with few contact columns, and on many range corners, because the contacts are the same whatever the size.
     - fails the mos_wiring_loss row for those sizes
     - Contacts and straps are chosen from the size by one wiring model (``letra.wiring``, described under Contacts and straps in ``doc/primitives.rst``). The arrays that still miss are thin NMOS at short l or with wide fingers, and twelve 10 um nvt fingers at l 0.9 um, which no choice brings under the limit.
     - The ``mos`` bench in ``signoff run signoff/primitives.toml``, and for each array that still misses its ``letra:wiring_loss:`` row on ``signoff/pending`` with its best figure and the attempts of ``doc/wiring_attempts.rst``.

Contacts and straps chosen from the size
----------------------------------------

For the first version of the chooser (commit e19a692), a fresh helper read the diff from 6a9684c to e19a692 and the bench logs of its sign-off run, drew cells in memory and compared the chooser with a search over every combination at two sizes.
The rows below are its findings and what was done about them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The build called a choice met whenever its prediction was under 5 %, although the model can read as low as 0.65 of extraction. One 0.42/0.15 nfet_01v8 finger was reported at 4.85 % with no warning and extracted at 5.15 %.
     - misleads the user of a cell
     - A prediction between the chooser's target of 3.25 % and the limit is reported as marginal, with the note that extraction decides. Above the limit the build reports unreachable, or a warning for contacts given by hand.
     - ``test_prediction_between_target_and_limit_is_marginal`` in ``tests/test_wiring.py`` and the build's line for every array.
   * - 22
     - The model ranks two contact choices of one 0.42/0.15 nfet_01v8 finger the other way round from extraction (4 columns with sd_height 1.74 um extracted at 4.47 %, 8 columns with 2.22 um at 5.26 %).
     - the chooser misses a size that can meet the limit
     - Widened regions now count only the height that carries current, a decay length along the licon column above and below the gate, which brought the widened arrays to 0.74 to 1.56 of extraction. The single finger is still ranked wrongly, so that size stays on the pending list, and the hand choice of ``letra_mos_nfet_01v8_min`` meets the limit.
     - ``test_model_orders_two_contact_choices_of_one_finger_as_extraction_does`` (expected to fail, listed as ``letra:test:wiring_model_order_least``) and ``letra:wiring_loss:letra_mos_nfet_01v8_least``.
   * - 23
     - The search stopped at the first value of each strap that changed the loss. A first widening step of 0.36 um costs loss where the second gains, so pfet_01v8 5/0.3 in two rows of eight was called unreachable at 5.02 %, and nfet_01v8 2/1.0 in two rows of four took 508 um2 where a better choice of 378 um2 exists.
     - wastes area, or gives up on a size that can meet the limit
     - Every later value of each strap is tried at each step. By the model at commit dfdcf04 both sizes now meet the limit (3.57 % in 269 um2, and 4.95 %).
     - ``test_chooser_looks_past_a_first_step_that_costs_loss``.
   * - 24
     - Contacts given by hand got the least straps, so nfet_g5v0d10v5 1/0.5 in 32 x 8 fingers with the chooser's own contacts was predicted at 9.64 % against 3.25 % with its straps.
     - fails the row where a user sets the contacts
     - Contacts given by hand stay as given and the straps are chosen around them. ``letra_mos_nfet_01v8_w8745_l3735_9x3``, drawn with its hand contacts, went from 5.58 % to 4.38 %.
     - ``test_hand_contacts_stay_and_only_the_straps_are_chosen`` and the sign-off run.
   * - 25
     - met3 is drawn over the S and D spines and buses of some sizes, with the ports labelled on met1 only, so a block that routes met3 over the cell would short S or D, and only the block's LVS would find it.
     - hazard for the user of a cell
     - ``met3 = false`` in the cell list keeps the chooser off met3. The wiring-loss table names every cell that carries met3. The primitives have no LEF yet, so there is no obstruction to declare.
     - ``test_met3_false_keeps_met3_out_of_a_size_that_takes_it``.
   * - 26
     - A bus narrower than the least (``bus=0.05``) or negative was drawn silently with the least bus.
     - low
     - The bus width is checked at both ends of its range.
     - ``test_straps_outside_their_range_are_refused``.
   * - 27
     - The documents gave shortest lengths that the chooser already met below, said that no choice could bring thin short NMOS under the limit where one hand choice did, and the pending list still held the rows from before the chooser.
     - low
     - The lengths come from a scan in 0.05 um steps, the text names the exception, and the pending rows were written from the last sign-off run.
     - ``doc/primitives.rst`` and ``signoff/pending``.

For the rework (commit ae4ac61), a fresh helper read the diff of ``letra`` and ``benches`` from e19a692 to ae4ac61, the primitives document, the bench logs of its sign-off and the built random draws, and drew cells and ran the chooser in memory.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - With straps chosen around contacts given by hand, cells sized by hand grew without being asked (``letra_mos_nfet_05v0_nvt_multi`` from 92 to 282 um2, ``letra_mos_nfet_01v8_multi`` from 142 to 317 um2), and four of them took met3, one of which already met the limit.
     - hand-sized cells change under their user
     - Contacts given by hand keep the least straps while the model puts them under 5 %, and only otherwise is the rest chosen. The ``_multi`` cells are back at their size. ``letra_mos_nfet_01v8_w8745_l3735_9x3`` then misses again as drawn by hand (5.58 %), and its ``_chosen`` twin meets the limit.
     - ``test_hand_contacts_under_the_limit_keep_the_least_straps`` and the sign-off run.
   * - 29
     - Area was spent on steps of a tenth of a point where the target was out of reach, on sizes that fail anyway (nfet_01v8 2/0.3 in two rows of four without met3 took 345 um2 for 9.52 % where 225 um2 gives 9.83 %).
     - wastes area
     - Past the model's error (a prediction above 7.8 %) the chooser takes the least area within 0.25 points or 5 % of its best loss. Nearer the limit it keeps the lowest loss, because the first run of this rule on every prediction over the target pushed ``letra_mos_pfet_01v8_most`` from 4.85 % to 5.17 %.
     - ``test_out_of_reach_takes_the_least_area_near_the_best_loss``.
   * - 30
     - met3 was decided on loss alone, so the area jumped between neighbouring sizes (nfet_01v8 2/1.05 in two rows of four took 485 um2 at 3.60 % without met3 where met3 gives 273 um2 at 3.43 %).
     - wastes area
     - met3 is also taken where it gives less area at no more loss.
     - The build's line for every array and the sign-off run.
   * - 31
     - The build called a size unreachable, or warned, for predictions just over 5 %, where the model reads up to 1.56 of extraction (``letra_mos_pfet_01v8_most`` at 5.27 % extracted at 4.85 %, ``letra_mos_nfet_01v8_min`` at 6.96 % extracted at 4.47 %), and the marginal line read as if the model had a 5 % error.
     - misleads the user of a cell
     - Predictions from 5 % to 7.8 % are reported as doubtful, with extraction deciding, and only those above 7.8 % as unreachable. The marginal line says the prediction is under 5 % by less than the model's error.
     - ``test_verdict_at_each_edge`` and ``test_prediction_just_over_the_limit_is_doubtful_not_unreachable``.
   * - 32
     - Giving only one of ``contact_columns`` and ``sd_height`` fixed the other at its default, although the chooser could pick it (nfet_01v8 2/1.3 in two rows of four with only sd_height 3 um kept one column at 6.85 %).
     - low
     - None. A setting left out keeps its stated default (one column, or sd_height w), because the cell list states those defaults and a user who gives one of them relies on the other. Where the model puts the pair over 5 %, the straps are chosen around it.
     - ``test_contact_setting_left_out_keeps_its_default_and_the_straps_are_chosen``.
   * - 33
     - A module switch turned the carrying height off, and the chooser's cache would have hidden a change of it.
     - low
     - The switch is removed.
     - ``letra/wiring.py``.
   * - 34
     - The claim that the random draws passed DRC and LVS had no record beside it, and the shortest lengths were not marked as marginal predictions.
     - low
     - The draw runs are summarised in ``doc/draws.txt``, written by ``review/draw_summary.py`` from their logs, and the lengths are marked.
     - ``doc/primitives.rst``.


The hand sizing and the first schematic of the regulator answer findings 1, 2 and 6 of the plan's review with these tests and runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - Finding 1: the IQ budget and the bias growth at fast and hot corners.
     - blocks the quiescent row
     - The bias is a PTAT plus VSG/R reference whose probe grows at most 1.157 times. ``letra.sizing`` counts every branch at every corner and temperature, 60.9 uA at tt, 27 C and 70.2 uA at worst (ff, -40 C, VIN 3.3 V) against 85 uA, with the bleeder at 27 uA.
     - ``test_iq_and_vout_agree_with_the_operating_point`` (tt, 27 C and ff, -40 C against ``ldo/benches/op.sp``), ``test_iq_worst_point_follows_the_bias_growth``, ``test_iq_request_just_past_the_sizes_fails``.
   * - 36
     - Finding 2: phase margin at no load, 100 pF, 125 C, VIN 3.3 V.
     - blocks the phase-margin row
     - The sizing model gives 58.6 deg at 1.8 V and 53.7 deg at 1.2 V there, and the schematic's loop probe 61.7 and 57.3 deg. The larger bleeder and Cf hold the no-load margin with the small Miller capacitor that the load step needs.
     - ``test_phase_margin_agrees_with_the_loop_probe``, ``test_phase_margin_request_just_past_the_sizes_fails``, ``review/ldo_sweep.py``.
   * - 37
     - Finding 6: offset against the trim windows.
     - degrades the trimmed-VOUT row
     - Input devices of 80 um2 and a mirror load of 24 um2 give 7.2 mV at VOUT at 1.8 V. The windows are placed by ``letra.sizing`` to balance their ends, 51.9 mV (7.3 sigma) and 46.5 mV on their shorter sides.
     - ``doc/ldo_sizing.txt`` and ``ldo/write_ladder.py --check`` in ``make``; the ladder bench of the next step reads the ends.

The first schematic changed the plan (the mixed bias, the error amplifier's sizes, the current amplifier's quarter-unit feed, the gate damping network and the ladder's 1 um units).
A fresh helper read ``letra/sizing.py``, ``letra/loop.py``, the sizes, the netlist built from the schematics and the point benches, ran the sizing report, and simulated 9 operating points, 5 load steps and 9 loop points of the netlist. It did not open the ``.sch`` files, and it ran no start-up, SEL or TRIM switching, trim extreme, dropout or Monte Carlo case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 38
     - The load step at tt, 27 C, VIN 2.1 V undershoots by 2763 mV (CL 0) and 2769 mV (100 pF). The gate falls at about 0.14 V/us, and the current amplifier's output mirror turns off as its input is pulled below ground through Cc. Cm at 1 pF still gives 2515 mV.
     - blocks the undershoot row
     - A push branch (Cc2 into a PMOS diode, mirrored into a sink on the gate that grows with a falling VSENSE), Cf from VSENSE to the gate, and the Miller and damping capacitors cut to 1.8 and 1.4 pF (fd192c1). The worst undershoot over 120 load steps at every corner, temperature, VIN, setting and CL is 182 mV (sf, 125 C, VIN 2.1 V).
     - ``test_undershoot_agrees_with_the_transient``; ``review/ldo_sweep.py``.
   * - 39
     - The sizing model predicts 1244 mV for that step, under half the simulated figure, because only the pass array is non-linear in it.
     - hides row 38
     - The second stage and the push branch are taken off their probe tables in the model's load step too. It now gives 161 mV against 149 mV on the schematic (tt, 27 C, VIN 2.1 V).
     - ``test_undershoot_agrees_with_the_transient``.
   * - 40
     - At tt, 125 C, VIN 3.3 V, no load, 100 pF, 1.8 V the model gives 93.6 deg at 255 kHz and the loop probe 69.0 deg at 83 kHz. At ff, 125 C the probe gives 51.1 and 55.5 deg.
     - degrades the model's use
     - With the new compensation the loop gain crosses one cleanly there. The model gave 58.6 and 53.7 deg against 61.7 and 57.3 deg on the schematic at 1.8 and 1.2 V, and the least margin over the 360 cases of loads 0, 1 and 10 mA was 56.6 deg at facb227, read without ngspice's HSPICE mode (``doc/ldo_sizing.rst``).
     - ``test_phase_margin_agrees_with_the_loop_probe``; ``review/ldo_sweep.py``.
   * - 41
     - The report's loop table covers only tt at 27 and 125 C. The probe gives 49.0 deg at ff, -40 C, VIN 3.3 V, 1 mA, no load capacitor, 1.2 V, crossing at 73 MHz where the model reads 20 to 25 deg high.
     - degrades
     - ``--corner`` runs the table at any corner, and ``review/ldo_sweep.py`` runs the netlist over every corner and case. The model's high-frequency blind spot is listed.
     - ``letra:ldo:model_high_frequency`` on ``signoff/pending``.
   * - 42
     - Without the gate damping network the probe gives 23.9 deg (1 mA) and 15.3 deg (10 mA) at 100 pF, so the network is needed, but its 20 pF is the largest load on the gate once row 38 is fixed.
     - degrades
     - Kept, at 1.4 pF with 10.7 kohm (21.4 kohm since row 82), with Cf taking most of the damping.
     - ``review/ldo_sweep.py``.
   * - 43
     - At ff, 125 C, VIN 3.3 V, no load the current amplifier's output PMOS has 525 mV across it against 513 mV of saturation voltage.
     - degrades
     - Both PMOS of the 1:1 mirror are W 12 um. The margin at that point is now 263 mV (562 mV across, 299 mV of saturation voltage).
     - An operating point of the netlist at ff, 125 C (fd192c1).
   * - 44
     - The helper read ``rc()`` as taking gm2 at 5 uA.
     - minor
     - It took gm2 at 10.1 uA, the current of the second stage. It now uses the same expression as the branch count, and the sizes did not change (Rc 39.8 kohm). An unused value in ``params()`` is removed.
     - ``test_sizes_file_is_what_the_sizing_writes``.
   * - 45
     - The top step of the 1.8 V window, taps 244 to 243, is 7.59 mV by hand against the 8 mV trim-step limit, before mismatch.
     - minor
     - Not changed. The ladder bench of the next step measures every step at every corner.
     - ``letra:ldo:trim_step_margin`` on ``signoff/pending``.
   * - 46
     - The dropout is 299 mV by the sizing's triode fit at sf, 125 C, against 300 mV, and was not simulated.
     - minor risk
     - Not changed. The dc bench of the next step measures it, and the array grows if it misses.
     - ``letra:ldo:dropout_margin`` on ``signoff/pending``.

The load-step fix (commit fd192c1) changed the architecture again: a push branch in the current amplifier, Cf from VSENSE to the gate, a small Miller capacitor and a 27 uA bleeder.
A second fresh helper read ``letra/sizing.py``, ``letra/loop.py``, ``letra/corners.py``, ``letra/ldo_sim.py``, the sizes, the point benches, the netlist and the limits file (not the ``.sch`` files and not the plan), ran the sizing report, and simulated 120 operating points, 15 load steps with both edges, 14 VIN steps, 6 EN start-ups, a dropout sweep at 5 corners, 24 PSR points with CL 0, and 3 runs without the push branch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 47
     - VIN 2.1 to 3.3 V in 1 us at no load: VOUT rises 807 mV (sf, 125 C) and settles in 26.6 us. Cc2 holds CAIN2 to VOUT, so the push branch fires on the rising VIN, and the gate lags VIN.
     - degrades, no row
     - Not fixed. The line-step event of the review list covers it, with a filtered supply for the push branch or a cancelling capacitor from VIN to CAIN2 as the fix to try.
     - ``letra:review:line_step`` on ``signoff/pending``.
   * - 48
     - VIN 3.3 to 2.1 V in 1 us at no load: VOUT dips 1.11 to 1.18 V, and CAIN2 overshoots to 2.2 V and is still 1.31 V at 30 us.
     - degrades, no row
     - As row 47.
     - ``letra:review:line_step``.
   * - 49
     - Settling after the load edges is 12.8 and 14.2 us at ss, 125 C, VIN 2.1 V against the 10 us stretch row. A push bias twice as large (gain 3) moved it only to 12.4 and 13.9 us and raised the undershoot to 214 mV, so the push branch's recovery is not the main cause.
     - stretch row fails
     - Not fixed. The slow tail is left to the step bench over every corner.
     - ``letra:ldo:settling`` on ``signoff/pending``; ``review/ldo_sweep.py``.
   * - 50
     - The 10 to 0.1 mA release overshoots 292 mV at ss, 125 C, VIN 2.1 V (to 2.09 V), and 356 mV at VIN 3.3 V by ``review/ldo_sweep.py`` at 65f0581, because the gate rises at about 0.6 V/us, Miller slew-limited through Cm.
     - degrades, no row binds
     - Not fixed. The release event of the review list covers it, with a sink on V1 driven from CAIN or more first-stage current as the fix to try.
     - ``letra:review:release_charge``; ``review/ldo_sweep.py`` prints the overshoot.
   * - 51
     - At EN start-up CAIN2 is driven 0.4 V above VIN and recovers at about 40 mV/us, so the push branch is off for the first 35 us, and VOUT peaks at 2.03 to 2.24 V in the helper's six start-ups, whose corners were not recorded. Nothing latches, and EN low leaves CAIN2 at 1.72 V.
     - degrades, no row
     - Not fixed. A clamp of CAIN2 while EN is low needs EN inside the current amplifier, and goes with the start-up event of the review list.
     - ``letra:review:startup_overshoot``.
   * - 52
     - PSR at 10 kHz, 10 mA, CL 0 is 16.8 dB at ss, 125 C, VIN 2.1 V and 30 to 40 dB at VIN 3.3 V against the 40 dB stretch row.
     - stretch row fails
     - Not fixed. The loop gain at 10 kHz is short at full load and low VIN.
     - ``letra:ldo:psr`` on ``signoff/pending``.
   * - 53
     - The model's load step left the current amplifier linear, so its lost push into the gate was not capped at its bias, and it ran only the rising edge at tt, 27 C.
     - minor
     - The current amplifier's diode and gain mirror are on their tables too. The model now gives 170 mV against 149 mV on the schematic at tt, 27 C, VIN 2.1 V, and 209 and 215 mV at ss and sf, 125 C against 178 and 182 mV. The release edge is measured by ``review/ldo_sweep.py``.
     - ``test_undershoot_agrees_with_the_transient``.
   * - 54
     - The pass array was sized for the full load plus 20 uA, with the bleeder now 27 to 31 uA.
     - minor
     - The sizing takes the bleeder and the ladder from its branch count. The array stays at 148 fingers, and the hand dropout at sf, 125 C is 299.5 mV. The helper's DC sweep gave 257 mV there.
     - ``letra:ldo:dropout_margin``.

The regulator's benches and ``signoff/ldo.toml`` answer findings 5 and 7 with these tests and runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 55
     - Finding 5: signed regulation figures fail a lone maximum.
     - blocks the line-regulation row on a good design
     - The dc bench prints magnitudes, and ``doc/ldo_benches.rst`` gives the signs (VOUT rises with VIN and falls with load). A stand-in whose VOUT falls with VIN and with load must print the positive hand value. The stand-ins also found the load figure printed in V/mA, and EN and TRIM3 left at 3.3 V while the dropout sweep lowered VIN; both are fixed.
     - ``test_line_regulation_is_a_positive_magnitude``, ``test_load_regulation``.
   * - 56
     - Finding 7: the CI time budget.
     - blocks acceptance
     - One run of each bench was timed on the schematic, 27.5 core-minutes for the 90 runs the rows ask for, in ``doc/ldo_benches.rst``. The ladder bench changes its logic sources with ``alter`` rather than reloading the circuit, which took it from 29.6 to 10.0 s. ``.ci/run`` is timed on this machine and under ``taskset -c 0,1``.
     - ``doc/ldo_benches.rst``; the timed CI runs named in the closing note of this step.

The third step of the order of work drew the pair, the mirror, the MiM array, the resistor ladder and the pnp, and taught the layout check to name what it checks.
These rows come from building and signing off those cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 57
     - The layout check judged rings, dummies and joins, but could not tell a pair or a mirror from two unrelated devices in one ring, so a pair cell that lost its common source still passed, and nothing said which structure had been checked.
     - blocks the layout check of the pairs and mirrors
     - The gates of one ring form a structure, whose real fingers are sorted into devices by gate net and diffusion nets and named array, pair or mirror. One line per structure is printed with its verdict, and ``--expect`` fails a cell without the named kind.
     - ``tests/test_layout_structures.py``; ``make check-layout``.
   * - 58
     - A structure outside every closed ring printed its verdict as pass, because only its dummies were judged there. Found by the four-side gap test.
     - minor (the file still failed on the open ring)
     - A structure outside every closed ring always fails in ring mode.
     - ``test_gap_of_one_spacing_in_each_side_fails``.
   * - 59
     - A dummy at a row end that lost its tie was counted as a third device, so the pair was renamed and the report hid the real fault.
     - minor
     - The ends of each row are left out of the devices, because the dummy rule judges them.
     - ``test_pair_missing_an_end_dummy_fails``.
   * - 60
     - The stacked cascode mirror needs two gate-source drops at its input, 1.65 to 1.79 V for nfet_g5v0d10v5 at 3/8 and 2.0 to 2.27 V for the PMOS devices, which leaves no headroom under the 1.8 V of the primitives' corners.
     - blocks the mirror bench
     - The mirror is a self-cascode with every gate on IN, so its input needs one drop (0.80 to 1.14 V in the two cells first listed, 0.53 to 1.25 V over all listed mirrors). Its output resistance is lower, and M1 of the NMOS cell works in triode. No row measures output resistance.
     - ``benches/mirror.sp`` (ratio_error_pct); ``doc/mirror.rst``.
   * - 61
     - Small MiM units miss the 5 % wiring row, because the top-plate straps and the exit through the dummy column do not shrink with the unit (2 by 2 units of 2 um read 5.5 % at tt and 6.8 % at ff, one unit of 1 um 34 %).
     - blocks mim_wiring for cells in the first range
     - The listed small cell uses 3 um units. The range is narrowed to what meets the row at every corner, and its corners are listed.
     - ``tests/test_mim_array.py``; the mim bench on the listed corners.
   * - 62
     - The mim bench drives TOP with BOT grounded, so the bottom plate's capacitance to the substrate (1.9 % of the 4 by 4 array, 7.4 % of the 2 by 2) is not in the figure.
     - minor
     - BOT must go to the stiffer node of a circuit, which ``doc/mim.rst`` says. Read at BOT the small cell would miss the row.
     - ``doc/mim.rst``.
   * - 63
     - The pnp's rings carry more contacts than the kit's layouts to which RB and RC were fitted, so the model card's base and collector resistances are likely high for our cells.
     - minor (the bandgap is not designed yet)
     - None now. The wiring is extracted as capacitance only, because the card's RE, RB and RC already hold the contacts.
     - ``doc/pnp.rst``.
   * - 64
     - A misspelt parameter in a cell list ended the build in a Python traceback.
     - minor
     - ``letra.build`` names the list, the cell and the parameter, and an unknown generator too.
     - ``test_bad_cell_entry_names_its_list_and_cell``.
   * - 65
     - The ladder's BOT and TOP labels sat on the end units' heads, so the end units saw less wiring than the inner ones. One row of w 5.73 um units read 1651 ppm.
     - blocks ladder_ratio for wide units
     - BOT and TOP are labelled in the middle of the met1 link to each end unit's dummy, so every unit sees the same wiring. The same row reads under 0.001 ppm.
     - The ladder bench on ``letra_ladder_wide``.
   * - 66
     - A turn between two rows of the ladder is not the same resistance as a join inside a row, so short rows of wide units put taps out by 545 ppm (w 2.85 um, rows of 1) to 1342 ppm (w 5.73 um, rows of 3).
     - blocks ladder_ratio for wide units
     - The generator refuses rows shorter than 9 units at w 5.73 um and 3 units at w 2.85 um, with an error that names ladder_ratio. The worst figure left in the range was 454 ppm at ff in the ladder helper's sweep.
     - ``tests/test_res_ladder.py``; ``letra_ladder_wide`` at 314 ppm at ff.
   * - 67
     - The ladder's resistor bodies were an inner net, which Magic extracted as untied substrate, so the cell could not tie its bodies in a block.
     - blocks the ladder's use in the regulator
     - A closed ptap ring around the ladder carries port B, and every unit's body is on B. signoff's LVS does not compare resistor bodies, so this rests on the extracted netlists, where every one of the 1167 resistors of the listed cells has its body on B.
     - ``tests/test_res_ladder.py``; LVS of the listed ladders with B as a port.
   * - 68
     - Magic's resistance extraction slows sharply with the length of a contacted ring. A ladder 2264 um tall had not finished in 12 minutes.
     - blocks CI for large ladders
     - The ladder's outline is limited to 500 um on any side. The regulator's ladder is 62 um square.
     - ``tests/test_res_ladder.py``.
   * - 69
     - The regulator's schematic names the generic sky130_fd_pr__res_high_po with W and L, where Magic extracts the drawn units as sky130_fd_pr__res_high_po_0p35.
     - blocks the regulator's LVS
     - Not changed yet, because the figures of the schematic's sign-off would move. The schematic is to name the width's own device when the regulator's layout is drawn.
     - ``letra:ldo:resistor_devices``.
   * - 70
     - The Monte Carlo hand figure of the mirrors left out the factor by which the kit scales the nfet_01v8 threshold mismatch with the finger size (4.15 at 0.42 by 0.15 um), so three thin-oxide NMOS corner mirrors read 1.6 to 4.2 times the hand figure.
     - minor (characterisation only)
     - Both Monte Carlo scripts take the factor from ``letra.devices.mismatch_scale``. Every mirror is then within 0.81 to 1.28 of its hand figure.
     - ``test_hand_figure_takes_the_nfet_01v8_size_factor``; ``make characterise``.
   * - 71
     - The output halves of the mirror returned their current along the whole channel and back, which put 10/8 um at ratio 8 and 8 fingers 4.0 % off its ratio at tt.
     - blocks mirror_error at the top of the first range
     - The mid tracks are filled into one strip, S is 4 um wide, and ratio and fingers stop at 4. The worst listed corner reads 0.69 % at ff. The cells are larger (the NMOS cell from 1808 to 2508 um2).
     - The mirror bench on the 18 listed mirrors.
   * - 72
     - The pair bench's common modes put the tail node within 3 mV of its rail for pfet_01v8 at 10/4 um (1.797 V at ff, -40 C) and at 0.189 V for nfet_01v8 at 0.42/0.15 um (ss), which an ideal tail hides but no real tail device could give.
     - minor (the offset row still passed)
     - The common modes are 1.1 V (nfet_01v8), 1.3 V (nfet_g5v0d10v5), 0.3 V (pfet_01v8) and 0.4 V (pfet_g5v0d10v5), which keeps the tail node at least 0.268 V from its rail over the whole range at all three corners.
     - ``test_tail_node_leaves_room_for_a_tail_device``.
   * - 73
     - The Monte Carlo of all 17 listed pairs took 1216 s, most of it in the five ``_largest`` quads with about 38,000 extracted resistors each, which would take a fifth of CI's hour on two cores.
     - blocks the CI time budget
     - The range corners are kept in lists of their own (``diff_pair_corners.toml``, ``cascode_mirror_corners.toml``). ``make characterise`` in CI runs the blocks' sizes, and ``make characterise-all`` runs every listed cell, with its figures in ``doc/pair.rst`` and ``doc/mirror.rst``.
     - ``make characterise`` in ``make test``; ``make characterise-all`` outside CI.
   * - 74
     - No mirror of the regulator's schematic can be drawn by the mirror generator. The error amplifier's load is 1:1 with one 3/8 um finger (an odd ratio times fingers), and the current amplifier's gain mirrors (20, 14 and 6) are over its ratio of 4. The listed NMOS mirror is 3/8 at ratio 2, and the listed PMOS mirror is thin oxide, which the regulator never uses at VIN up to 3.3 V.
     - blocks use in the regulator
     - None in this step. The regulator's mirrors are simple mirrors, which its layout will draw from ringed finger arrays, and the cascode mirror serves the bias and later blocks. The list's comment no longer claims the regulator's sizes.
     - ``letra:cell:regulator_mirrors``.
   * - 75
     - The self-cascode as the error amplifier's load lifts D1 from 1.11 to 1.20 V to 1.25 to 1.36 V at VIN 2.1 V, which leaves the input pair 0.18 V of VSD at ss, 125 C against a Vdsat of 0.10 V, and raises the systematic input offset from 0.3 to 0.6 mV to 1.3 to 3.4 mV (up to 10 mV at VOUT in the 1.8 V setting), for output conductance of 17 to 22 nS instead of 28 to 33 nS. Probed by the review helper on the schematic with ideal tail and load.
     - would cut the trim window's short side if used
     - The error amplifier keeps its simple load. A cascoded load would need cascodes of about four times the W/L and the same self-cascode for Mcs.
     - ``doc/mirror.rst``; the error amplifier's schematic (``ldo/letra_ldo_ea.sch``).
   * - 76
     - The mirror generator accepted a cascode far weaker than its mirror device, and the bench's ideal source then drove IN beyond the supply (2.91 V for 10/0.15 um nfet_01v8 under 0.42/8 um cascodes, 4.48 V below VDD for the pfet_01v8 twin) while the ratio still read right.
     - blocks use at those sizes
     - The generator refuses a cascode W/L under half the mirror device's, with an error naming the range.
     - ``test_cascode_just_under_half_the_mirror_strength_is_refused``, ``test_reverse_cascode_is_refused``.
   * - 77
     - The layout check named a pair whose halves sat side by side (centroids 17.4 um apart) a passing pair, and judged only the two outer ends of a row made of several arrays, so an inner dummy could go missing unseen.
     - minor (the layout check was fooled, the offset of such a pair is still small)
     - A pair must be two equal devices on one centroid, mirror devices on one gate net in one row must share their x centroid, and each run of diffusion (islands under 1 um apart) needs its own end dummies. Each side of a ring, taken over its full length with the corners, must hold a licon and an mcon. The centroid rules apply where ``--expect`` names the kind, because the check's own test arrays leave their real fingers loose, which reads as pairs.
     - ``test_pair_side_by_side_has_no_common_centroid``, ``test_mirror_side_by_side_has_no_common_centroid``, ``test_unequal_pair_fails_in_either_order``, ``test_inner_dummy_of_a_run_is_judged``, ``test_ring_side_without_contacts_fails``.
   * - 78
     - The ladder cell's tap ports are named by node (T243 to T258, T361 to T391) with BOT, TOP and B, where the regulator's ladder schematic names them by trim code (T18_0 is node 258) with VSENSE and GND. Wired by code order the trim sense would turn round, which only the regulator's LVS would show.
     - minor (caught at the regulator's LVS)
     - None in this step. The regulator's layout must map the taps by node.
     - ``letra:ldo:resistor_devices``.
   * - 79
     - The listed NMOS mirror is benched at 112.5 nA, 18 times below its 2 uA use.
     - minor
     - None. Its error scales with current and would still be about 0.004 %.
     - ``doc/mirror.rst``.
   * - 80
     - The pnp note said a bandgap's 1 to 8 group could be drawn with one place() per device, but no group had been drawn, and each device's PNPID marker and the nwell spacing between neighbours were untested. One nwell over a whole group extracts as a single device.
     - minor (the bandgap is later)
     - A 3 by 3 group is drawn at both emitter sizes, with a separate nwell and base ring per device at nwell.2a, one collector ring and one PNPID marker round the group, and signed off. The VEB difference at equal currents agrees with NF VT ln 8 and the reverse Early term within 1.8 %.
     - ``letra_pnp_w0p68_group`` and ``letra_pnp_w3p40_group`` in ``signoff/primitives.toml``; ``tests/test_pnp.py``.

Rows from the regulator's shutdown and light-load issues follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 81
     - With EN low nothing held V1, so Mcs pulled on the pass gate and letra_ldo drew up to 76.7 uA.
     - defeats the shutdown
     - An off switch on V1, gated by ENB.
     - ``shutdown_current``, shutdown bench.
   * - 82
     - The margin dipped to 44.61 deg near 0.1 mA (ff, 125 C, 100 pF, 1.2 V), where Cd still loaded the gate.
     - blocks the phase-margin row
     - Rd doubled to 21.4 kohm. Least margin 50.0 deg.
     - Loop bench's light loads.
