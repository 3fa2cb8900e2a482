Supply current
==============

The specification limits the supply current to 200 uA at tt, 1.2 V and
27 C, with writes and reads alternating at 50 MHz. We aim at 150 uA, which
is a goal and gates nothing. The power bench gives every block its own
supply source (``spice/jacora_macro_supplies.spice``), so each run prints
the total and its breakdown by block over the same window of ten cycles.

Every figure below comes from ``signoff sim signoff/jacora.toml power
--corner tt`` (or a copy of the deck with the control of the attempt
before), with the 256 cells extracted.

Where the current goes
----------------------

The first column is the last landing's run, with the whole periphery
schematic. The second is the same control with the precharge, write
driver, row driver and replica chain drawn and extracted, and the sense
amplifier still schematic. The third is the final state, with every leaf of
the column and the rows drawn and the three attempts below in.

.. list-table::
   :header-rows: 1

   * - Block (uA)
     - Schematic periphery
     - Drawn periphery
     - Final
   * - Sense amplifiers
     - 71.4
     - 71.9
     - 83.9
   * - Control
     - 48.8
     - 50.7
     - 45.6
   * - Write drivers
     - 26.3
     - 27.0
     - 24.7
   * - Precharge
     - 17.5
     - 21.0
     - 14.4
   * - Array
     - 18.4
     - 18.5
     - 18.5
   * - Decoder
     - 9.4
     - 10.2
     - 10.0
   * - Total
     - 191.8
     - 199.3
     - 197.1

The drawn leaves add 7.5 uA, most of it on the read bitlines, which now
carry the precharge's and the write driver's extracted wiring. The sense
amplifiers use about 210 fJ a column a read, most of it in charging the
latch nodes and in the kickback through the input pair: when SAE fires, the
high read bitline falls from 1.2 V to about 0.8 V, and the precharge
restores it.

Attempts
--------

Each attempt keeps the one before it.

.. list-table::
   :header-rows: 1

   * - #
     - Change
     - Total (uA)
     - What moved
   * - 1
     - The D latches open only before a write. The WE pin, set up with D,
       gates their clock branch, so a read cycle toggles neither the branch
       nor the latched data and the write drivers' input inverters.
     - 184.3
     - control 50.7 to 38.2, write drivers 27.0 to 24.8
   * - 2
     - RWL ends once SAE has fired. RDEN, which only the row drivers use,
       gets its own gate from start, we_b and SAE, and SAE is gated with
       the read phase, so it holds until CLK falls (finding 26). The read
       bitline stops at the split it has when SAE fires instead of running
       to 0 V.
     - 177.4
     - precharge 20.5 to 14.2
   * - 3
     - The sense amplifier is resized from its offset with the real source
       (input pair 5u/0.5u, latch pairs 9u/0.4u and 5u/0.4u, four fingers
       each), then drawn and extracted, and its tail is doubled to 2.4u/0.5u
       so that the core reads within 2.5 ns at ss.
     - 197.1
     - sense amplifiers 71.4 to 83.9, control 38.2 to 45.6

The third attempt missed. The sense amplifier alone uses 265 to 268 fJ a
read at tt (sa_offset, 30 samples, extracted amplifier) against about 210 fJ
for the schematic one. The drawn set_b and reset_b carry about 21 fF each,
mostly in the tracks that cross the column to the SR latch, and the mid
nodes about 12 fF. The doubled tail adds about 11 fF a column to the SAE
line, which the control charges on every read. We keep the doubled tail
because the read of the extracted core at ss needs it (``doc/failures.rst``).

The goal of 150 uA is not met after three attempts, and the best figure on
the drawn periphery is 197.1 uA, within the 200 uA limit. The levers left
are a latch whose set_b and reset_b do not cross the column (the SR latch
beside the StrongARM's outputs instead of under them) and a smaller SAE
load with a tail at a shorter length, which the offset does not depend on.

The rebuilt read path
---------------------

The read path's rebuild took the first lever: the StrongARM now drives a
NAND latch drawn beside it, and set_b and reset_b carry 10.6 and 10.7 fF
each. Its own goal was 160 uA.

.. list-table::
   :header-rows: 1

   * - Block
     - Before (uA)
     - Rebuilt read path (uA)
   * - Sense amplifiers
     - 83.9
     - 57.3
   * - Control
     - 45.6
     - 51.7
   * - Write drivers
     - 24.7
     - 23.8
   * - Array
     - 18.5
     - 18.5
   * - Precharge
     - 14.4
     - 15.9
   * - Decoder and row drivers
     - 10.0
     - 10.0
   * - Total
     - 197.1
     - 177.3

The amplifier reads 185.2 fJ at tt against 272.2 fJ before (``sa_read``,
extracted). Its pairs kept their gate area for the offset row, so most of
its energy is now gate charge (``doc/sense_amp.rst``). The control rose by
6.1 uA with the SAE driver that now ends in two inv_16, which charges the
SAE line of the 16 amplifiers, 15.2 fF each at idle (``jacora/lineload.py``),
on every read. The 160 uA goal
is missed, and so is the 150 uA goal. The figures come from ``signoff sim
signoff/jacora.toml power --corner tt`` on this landing's sources.
