Jacora datasheet
================

Jacora is a soft-error-hardened SRAM macro of 16 words by 16 bits for holding
the configuration of a PMIC (rail setpoints, sequencing and protection
thresholds). It is built on IHP SG13G2 with sg13_lv devices and runs from
1.08 to 1.32 V over -40 to 105 C at a 50 MHz clock.

Every bit is a 14T cell. Its 6T latch reaches a cap_cmim between the plates
qc and nqc through two transmission gates, which conduct in standby and open
for a write. A particle strike on a storage node must also charge the
capacitor before the cell flips, so the critical charge is 1.7 to 2.3 times
that of the same latch with its gates held open. Reads use a separate
two-transistor stack on each storage node and a StrongARM sense amplifier per
column, so a read never disturbs the latch.

A March C- controller (jacora_bist) sits in front of the macro. With TEST low
it passes the user pins to the macro through a mux. With TEST high it tests
all 256 bits and returns a pass flag and the first failing address.

Pins
----

.. list-table:: Macro (jacora_macro)
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - CLK
     - input
     - access clock, rising edge starts an access
   * - EN
     - input
     - access enable. EN low at the rising edge is a standby cycle
   * - WE
     - input
     - high for a write, low for a read
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held from one read to the next

.. list-table:: Controller (jacora_bist)
   :header-rows: 1
   :widths: 20 10 54

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the macro's CLK
   * - rst_n
     - input
     - reset, asserted low, asynchronous assertion
   * - test
     - input
     - high starts March C- and holds the result, low returns the pins to
       the user
   * - en, we, a[3:0], d[15:0]
     - input
     - user pins, passed to the macro with test low
   * - mem_en, mem_we, mem_a[3:0], mem_d[15:0]
     - output
     - to the macro's EN, WE, A and D
   * - mem_q[15:0]
     - input
     - from the macro's Q, which also goes straight to the user
   * - test_done
     - output
     - asserted when the test has finished
   * - test_pass
     - output
     - high when the test has finished and every read matched
   * - fail_addr[3:0]
     - output
     - word of the first read that failed, 0 if none

Operation
---------

One access is made in each clock cycle. The rising CLK edge latches EN, WE,
A and D and starts the access, CLK high is the access phase and CLK low
precharges the read bitlines.

- Write: the row's capacitor gates open, the write drivers flip the latch,
  the gates close again while the write wordline is still high, and the
  drivers recharge the capacitor to the new data. The write ends on a
  replica of the write wordline, before the input latches open again.
- Read: the read wordline rises, a replica inverter chain fires the sense
  amplifiers once the read bitlines have split, and Q changes to the new
  word. Q then holds through writes and standby cycles until the next read.
- Standby: EN low or a stopped clock. Every line stays idle, the capacitor
  gates conduct and Q holds.

The macro powers up with unknown data. Every word must be written before it
is read.

Interface timing
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Parameter
     - Min
     - Max
     - Note
   * - Clock period
     - 20 ns
     -
     - 50 MHz, high and low phases of 10 ns
   * - EN, WE, A, D setup to CLK rise, at the macro
     - 1.0 ns
     -
     -
   * - EN, WE, A, D hold after CLK rise, at the macro
     - 0.5 ns
     -
     -
   * - en, we, a, d setup to clk rise, at the controller
     - 1.5 ns
     -
     - the macro's setup and the mux
   * - en, we, a, d hold after clk rise, at the controller
     - 0.5 ns
     -
     -
   * - CLK rise to Q valid (read access)
     -
     - 6 ns
     - 2.374 ns at worst (ss), extracted leaves, ``pattern``
   * - test and the release of rst_n after clk rise
     - 0 ns
     - 5 ns
     - sampled on the falling edge
   * - test_done, test_pass, fail_addr valid before clk rise
     - 5 ns
     -
     - they change after the falling edge

The controller registers only its test-mode state, on the falling clock edge.
With test low its mux is combinational, so the user pins see the macro's own
setup and hold plus the mux delay. In test mode every macro pin is launched
on the falling edge, which gives the macro 10 ns of setup and hold.

Test mode
---------

Raising test starts March C- at the next falling clock edge. The controller
then drives the macro pins for 160 cycles, one operation a cycle, with solid
backgrounds (all zeros or all ones).

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations on each word
   * - 0
     - up
     - write 0
   * - 1
     - up
     - read 0, write 1
   * - 2
     - up
     - read 1, write 0
   * - 3
     - down
     - read 0, write 1
   * - 4
     - down
     - read 1, write 0
   * - 5
     - up
     - read 0

Each read is compared on the falling edge after the macro has done it. The
first read that differs in any bit records its word in fail_addr. test_done
rises on the 160th falling edge after the one that took the pins, 161 clock
cycles after test was first seen. test_pass then tells the result, and both
hold while test stays high. Lowering test clears
them at the next falling edge and returns the macro pins to the user. The
test leaves every word at zero. A user who needs the configuration afterwards
must write it again.

- rst_n clears the controller at once. It must be released between 0 and
  5 ns after a rising clk edge.
- The user pins are ignored while test is high.
- March C- detects every stuck-at and transition fault of a single cell.

Results
-------

Every figure comes from the CI run of this landing (``.ci/run`` on a clean
clone, which runs ``signoff run`` on each configuration in ``signoff/``),
unless the row says otherwise. "Extracted" means a block simulated from its
drawn GDS with extracted capacitance. The drawn leaves (bitcell, row driver,
replica chain, precharge, write driver, sense amplifier) are extracted in
every run of the macro's benches. The control, the predecode and the kit's
gates are schematic with estimated wire loads, and the controller in the
pattern is its synthesised netlist in the kit's cells at transistor level.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 8 28

   * - Row
     - Limit
     - Figure
     - Corner
     - Source and run
   * - Critical charge ratio, strike on q of a stored zero
     - at least 1.3
     - 1.702 (tt 1.846)
     - fs
     - extracted cell, ``qcrit``
   * - Critical charge ratio, strike on nq of a stored one
     - at least 1.3
     - 1.717 (tt 1.857)
     - fs
     - extracted cell, ``qcrit_nq``
   * - Critical charge, gates conducting and held open
     -
     - 27.5 and 14.8 fC
     - tt
     - extracted cell, ``model`` (its own transistor bisection)
   * - Model against transistors, critical charge
     - at most 10 %
     - 0.69 %
     - ss
     - model from block simulations of the extracted cell, ``model``
   * - Model's critical charge ratio, q and nq
     - at least 1.3
     - 1.708 and 1.716
     - fs
     - model, ``model``
   * - Pattern bit errors, checkerboard and inverse
     - 0
     - 0 at every corner
     -
     - extracted word 15, column 15 and drawn leaves, ``pattern``
   * - Read access, CLK rise to Q
     - at most 6 ns (stretch 3 ns)
     - 2.374 ns (tt 1.555)
     - ss
     - extracted word, column and drawn leaves, ``pattern``
   * - Hold SNM
     - at least 140 mV
     - 425.7 mV (tt 485.9)
     - sf
     - extracted cell, ``snm``
   * - Hold SNM mean - 4 sigma, 100 samples, 1.08 V
     - at least 50 mV
     - 452.8 mV (mean 479.7, sigma 6.73)
     - ss
     - schematic cell, ``snm`` with mismatch
   * - Hold SNM mean - 4 sigma, 100 samples, 1.08 V
     - at least 50 mV
     - 361.4 mV (mean 389.1, sigma 6.91)
     - ff
     - schematic cell, ``snm`` with mismatch
   * - Supply current, alternating write and read at 50 MHz
     - at most 200 uA
     - 177.3 uA
     - tt
     - 256 extracted cells and drawn leaves, ``power``
   * - Standby leakage
     - at most 250 nA
     - 51.1 nA
     - tt
     - 256 extracted cells and drawn leaves, ``leakage``
   * - Standby leakage at 105 C (stretch)
     - at most 2 uA
     - 5.49 uA, missed
     - ff
     - 256 extracted cells and drawn leaves, ``leakage``
   * - Read bitline split at SAE
     - at least 72 mV
     - 437.5 mV
     - ss
     - extracted cell and drawn leaves, ``read_margin``
   * - Write complete before WWL falls, slack
     - at least 0 ns
     - 4.710 ns
     - ss
     - extracted cell and drawn leaves, ``read_margin``
   * - Rise of the low node after a write
     - at most 70 mV
     - 6.83 mV
     - ff
     - extracted cell and drawn leaves, ``read_margin``
   * - Sense amplifier offset sigma, 30 samples, read stacks on the bitlines
     - at most 8 mV
     - 6.26 mV (tt 5.59)
     - ff
     - extracted amplifier with mismatch, ``sa_offset``
   * - Write with the capacitor attached
     - at most 6 ns
     - 4.40 ns
     - ss
     - extracted cell, ``bitcell_write`` (``signoff/bitcell.toml``)
   * - Read bitline drop of 100 mV after RWL, farthest cell
     - at most 300 ps
     - 115.4 ps
     - ss
     - extracted array, ``array_read`` (``signoff/array.toml``)
   * - Controller bench, failed checks
     - 0
     - 0 of 4422
     -
     - RTL in Icarus against the Python model, ``bist``
   * - Controller outputs unknown after reset
     - 0
     - 0
     -
     - RTL in Icarus, ``bist``
   * - Single-cell faults detected (stretch)
     -
     - 100 % of 1024
     -
     - RTL in Icarus, ``bist``
   * - Controller route violations
     - 0
     - 0
     -
     - stock OpenROAD flow, ``flow``
   * - Controller setup slack, slow and fast Liberty corners
     - at least 0
     - 0.183 and 0.365 ns
     - slow
     - routed controller with a 5 % derate, ``flow``
   * - Controller hold slack, slow and fast Liberty corners
     - at least 0
     - 0.188 and 0.077 ns
     - fast
     - routed controller with a 5 % derate, ``flow``

Rows without a corner hold at every corner of the table below, or, for the
logic, in one run with no corner. The model's upset rate relative to the
open-gate cell, for Qs from 1 to 20 fC, is in ``doc/model.rst``. At
Qs = 10 fC it is 0.28 at tt and 0.36 at ss, the least gain.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - 105 C
     - bcs
   * - sf
     - sf
     - 1.08 V
     - 105 C
     - wcs
   * - fs
     - fs
     - 1.32 V
     - -40 C
     - bcs

The stretch leakage row is missed at ff and 105 C. ``doc/leakage.rst`` gives
the breakdown by block and three recorded attempts. The kit latches of the
control, the array's own latches and the read stacks fed by the precharge
draw about 2 uA there together, the whole of the row.

The controller ran March C- on the whole macro in transistors once, at tt,
outside CI (``make selftest``). The controller raised test_done and test_pass, with fail_addr 0, after the
160 operations of March C- (80 of them reads) seen on the macro pins. The run
took 124 minutes on one thread, with 256 extracted cells, the schematic
periphery and the synthesised controller in transistors. It was run at tt
alone.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Source
   * - jacora_bitcell
     - 6.4 by 4.5 um pitch, MIM 3.0 um square above it
     - 28.8 um2 (32.5 um2 of drawn outline with the shared ties)
     - drawn
   * - jacora_array, 16 by 16 cells
     - 104.0 by 72.24 um with the rail straps
     - 7525 um2
     - drawn
   * - jacora_row_driver
     - 21.33 by 4.5 um row pitch
     - 96.0 um2 a row
     - drawn
   * - jacora_replica_chain
     - 11.1 by 4.5 um
     - 50.0 um2
     - drawn
   * - jacora_precharge
     - 6.4 by 2.2 um column pitch
     - 14.1 um2
     - drawn
   * - jacora_write_driver
     - 6.4 by 6.5 um
     - 41.6 um2
     - drawn
   * - jacora_sense_amp
     - 6.4 by 17.69 um
     - 113.2 um2
     - drawn
   * - jacora_core: array, 16 row drivers and 16 column slices
     - 125.33 by 99.03 um
     - 12411 um2
     - drawn
   * - jacora_bist
     - 221 cells
     - 7887 um2 of core
     - placed and routed by the stock flow, ``flow``

The control and the predecode are not drawn yet. They are meant to go in
the core's empty lower left corner below the row drivers, so the whole
macro's area is not known.

Plots
-----

The plots are drawn by ``make figures`` from the output of the CI run
(``jacora/figures.py`` and ``jacora/ser.py``) and by ``make plots`` from the
GDS.

.. figure:: qcrit_ratio.png

   Critical charge ratio by corner and strike polarity, transistors on the
   extracted cell and the model (``qcrit``, ``qcrit_nq``, ``model``).

.. figure:: snm_butterfly.png

   Hold butterfly of the extracted cell at tt (``snm``).

.. figure:: write_read.png

   Write of a one, read, write of a zero and read, on the extracted cell at
   tt with one column of the schematic periphery (``read_margin``).

.. figure:: ser_vs_qs.png

   Upset rate relative to the open-gate cell against Qs, model.

.. figure:: bitcell_layout.png

   The drawn bitcell.

.. figure:: array_corner.png

   A corner of the drawn array.
