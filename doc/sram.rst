letra_sram8x8 memory
====================

letra_sram8x8 is a synchronous SRAM of 8 words by 8 bits built from our own 6T cell in nfet_01v8 and pfet_01v8.
It runs from VOUT of letra_ldo, at 1.8 V or at 1.2 V, and is signed off on the extracted netlists of both blocks in one testbench.
A read or a write takes one clock cycle, and the address decoder and all internal timing sit inside the block.

.. note::

   The memory is not built yet.
   This page describes the plan, and every number on it is a plan value until the benches replace it.
   The whole block stands on ``signoff/pending`` under ``sram:*``.

Design
------

The bitcell is drawn under the logic rules of the DRC deck.
The foundry's sky130_fd_bd_sram cells are used for comparison only and are never placed.
The array tiles 8 by 8 cells by mirroring.
Each column has a precharge PMOS pair, a write driver and a latch sense amplifier, and each row has a wordline driver.
Around the array sit the input registers, a 3-to-8 decoder and the timing control that makes the precharge, wordline, write and sense-enable pulses from CLK.

Sense enable is self-timed from the rising edge of CLK by a path supplied from VDD (a replica bitline or a delay chain, chosen at sizing), so its delay follows the supply, the corner and the temperature of the real columns.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.8 V or 1.2 V
     - array supply, from VOUT of letra_ldo (its VSENSE tied here)
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - CLK
     - input
     - 0 or VDD
     - clock, a cycle begins at the rising edge
   * - A0 to A2
     - input
     - 0 or VDD
     - word address, A2 is the most significant bit
   * - WE
     - input
     - 0 or VDD
     - high for a write, low for a read
   * - D0 to D7
     - input
     - 0 or VDD
     - write data
   * - Q0 to Q7
     - output
     - 0 or VDD
     - read data, held until the next read

Every input swings between VSS and the array's VDD.
No input may ever be driven from VIN or from the regulator's EN, SEL or TRIM nets, because up to 3.3 V on a thin-oxide gate would exceed the 1.95 V that the 1.8 V devices are rated for.
The benches drive the inputs through inverter pairs of nfet_01v8 and pfet_01v8 supplied from VDD, so the levels follow the regulator's real output.

Timing
------

A0 to A2, WE and D0 to D7 are sampled at the rising edge of CLK and must be stable around it.
While CLK is low the bitlines are precharged to VDD and every wordline is low.

In a read cycle the rising edge ends the precharge and the decoder raises the wordline of the addressed word.
The selected cells discharge one bitline of each pair, and after the self-timed delay the sense enable fires and the latches resolve.
Q0 to Q7 change shortly after sense enable and hold their value until the next read.

In a write cycle the rising edge ends the precharge, the write drivers pull one bitline of each pair to VSS according to D0 to D7, and the wordline of the addressed word is raised.
Sense enable stays low, so Q0 to Q7 keep the last word read.

The falling edge of CLK lowers the wordline and sense enable and starts the next precharge.
The benches run a 50 ns cycle with a 50 % duty cycle and change every input at the falling edge, which leaves half a cycle (25 ns) of setup and hold.
The diagram shows a read of word 3 followed by a write of 0xA5 to word 5.
Precharge, WL3, WL5 and SAE are internal signals.

.. code-block:: text

                        |         read word 3         |        write word 5         |
   CLK        __________/--------------\______________/--------------\______________/-
   A2..A0     ==X========== 3 =========X============= 5 =============X================
   WE         _________________________/-----------------------------\________________
   D7..D0     ==X======================X============ A5 =============X================
   precharge  ----------\______________/--------------\______________/--------------\_
   WL3        ___________/-------------\______________________________________________
   WL5        _________________________________________/-------------\________________
   SAE        ___________________/-----\______________________________________________
   Q7..Q0     ========= old =======X===================== word 3 =====================

The setup and hold times, the clock-to-output delay and the shortest cycle at each supply will be measured on the extracted block and given in the datasheet.

Mismatch
--------

Without mismatch the two halves of every sense latch are equal, so a latch fires correctly on any bitline difference, however small.
On silicon each latch has a random offset.
If the sense enable fired at a 10 mV split and the offset had a sigma of 15 mV, one column in four would misread each data value, and almost every 8-column array would have a failing column.
A nominal bench also can't show a bitcell that flips during a read, or resists a write, only because of mismatch.
The butterfly rows of the specification are nominal and stretch only.

We therefore hold the memory to two rules, at 1.8 V and at 1.2 V:

* The bitline split at sense enable is above five sigma of the sense-amplifier offset, at every corner and temperature, both for the nominal cell and for the spread of read current that mismatch gives the cells.
* Over 40 fixed-seed mismatch samples at every corner, the read SNM and the write margin of the bitcell each have a mean at least 4.5 standard deviations above 0 mV.

The offset sigma is a budget chosen when the sense amplifier is sized, and the same number appears once as the maximum of the offset row and, times five, as the minimum of the split row.

Verification
------------

The locked rows are in ``signoff/sram.limits.toml``, and ``signoff/sram.toml`` judges them with letra_ldo supplying the array.
The locked pattern bench writes and reads only words 0 and 7.
These two addresses differ in all three bits, so a decoder that decodes only one of them would still pass, and a write to word 1 would land on word 0.
The rules above and a test of all eight words therefore go into ``signoff/sram.toml`` as the project's own rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench figure
     - Run
     - Limit
   * - sense_offset
     - sense.offset_mv, as a sigma
     - extracted sense amplifier, 40 fixed-seed samples at every corner, 1.8 and 1.2 V
     - at most the offset budget
   * - sense_split
     - pattern.split_mv and words.split_mv, once per read and column
     - every corner and temperature, 1.8 and 1.2 V
     - at least five times the offset budget
   * - bitcell_read
     - mismatch.read_snm_sigma, the mean read SNM of the 40 samples over its standard deviation
     - extracted bitcell with one column's bitline load, 40 fixed-seed samples at every corner, both stored values, 1.8 and 1.2 V
     - at least 4.5
   * - bitcell_write
     - mismatch.write_margin_sigma, the same for the write margin of each stored value
     - as bitcell_read
     - at least 4.5
   * - cell_split
     - mismatch.split_sigma, the mean bitline split of the 40 bitcell samples at the sense-enable delay of the words bench, over the root sum of squares of their standard deviation and the offset budget
     - as bitcell_read
     - at least 5
   * - all_words
     - words.errors
     - every corner and temperature, 1.8 and 1.2 V
     - 0
   * - all_words_coverage
     - words.bits_compared
     - as all_words
     - at least 128

The ``words`` bench runs two passes.
The first writes word n with the byte 0x11 times n (0x00, 0x11, up to 0x77) and then reads all eight words back, and the second does the same with the complement of each byte.
Every word holds different data, so a decoder that merges two addresses shows up as the later word read back from the earlier one, and every cell stores both values.

The offset bench runs the 40 samples of one corner and supply in one ngspice process, with no seed option in the deck.
It calls setseed with the fixed seed and then reset, which drops the sample drawn at loading, and draws every later sample with reset.
Within a sample it searches the input difference at which the latch flips by altering the input sources with alter, because alterparam with reset would draw a new sample.
The bitcell mismatch bench draws its samples the same way.
Its hand check plants a known offset of each sign in series with one input of a mismatch-free copy and must read it back with the right sign and size.
The plan's CI budget holds none of these runs yet, and their times are to be measured on the schematic when the benches are written.

Until the memory exists, the mismatch rules are held on the pending list as ``letra:review:sram_mismatch``, ``letra:review:bitcell_yield``, ``letra:review:weak_cell_split`` and ``letra:review:mismatch_runs``, and the ports, timing, decoder and the all-words test as ``letra:review:sram_ports``.
