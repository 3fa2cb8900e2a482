Standby leakage
===============

In standby the clock is stopped low and EN is low. Every CD is low and CDB
high, WWL and RWL are low, the read bitlines are held at VDD by the
precharge, and the write drivers hold WBL and WBLB high. The specification
limits the standby current to 250 nA at tt, with a stretch row of 2 uA at
ff, 1.32 V and 105 C.

Every figure below is from the schematic. The bench figures come from
``signoff sim signoff/jacora.toml leakage --corner ff`` (or ``--corner tt``)
and ``signoff sim signoff/jacora.toml read_margin --corner ss`` (or
``--corner sf``). Figures marked *copy* come from a copy of the leakage deck
of such a run, kept outside the project, in which each leaf cell has its own
supply and each bitline an ammeter between the column and the array.

Device leakage on this kit
--------------------------

We measured single devices at ff, 1.32 V and 105 C with VDS = 1.32 V and the
gate off, in a small deck of our own outside signoff.

.. list-table::
   :header-rows: 1

   * - L (um)
     - sg13_lv_pmos off (nA/um)
     - sg13_lv_pmos on current, relative
     - sg13_lv_nmos off (nA/um)
   * - 0.13
     - 8.16
     - 1.00
     - 3.74
   * - 0.18
     - 2.62
     - 0.61
     - 8.69
   * - 0.20
     - 2.10
     - 0.54
     - 10.9
   * - 0.30
     - 1.17
     - 0.36
     - 19.7
   * - 0.50
     - 0.74
     - 0.22
     - 25.4

A longer PMOS leaks much less, about 2.3 times less at equal drive for
L = 0.2 um. The NMOS does the opposite: its off current grows with channel
length (reverse short-channel effect), so a long NMOS is never a leakage
lever here. The sense amplifier's 0.3/1 um tail leaks 10 nA a column for this
reason. Two stacked PMOS of twice the width leak only half as much as one
device at 105 C, so stacks are a weak lever on PMOS as well.

Breakdown at ff
---------------

Before any change, the copy of the ff run gave the following split of the
4711 nA.

.. list-table::
   :header-rows: 1

   * - Block
     - Part
     - nA
     - Main devices
   * - control
     - 22 kit latches (sg13g2_dllrq_1)
     - 725.5
     - 33 nA a latch
   * -
     - kit gates, clock buffers, replica chain
     - 218.6
     -
   * - decoder
     - predecode
     - 66.5
     -
   * -
     - 16 row drivers
     - 918.9
     - WWL, RWL and CD pull-ups (2 um PMOS, off) 14.5 each, cd_p inverter
       PMOS 5.4, CDB pull-down 3.7, a row
   * - columns
     - precharge
     - 549.6
     - all of it into the read stacks of the array (17.1 nA a bitline)
   * -
     - write drivers
     - 815.4
     - 353.8 into the access devices of the array (11.1 nA a bitline); the
       2 um output NMOS 7.5 each and the NOR predrivers about 11, a column
   * -
     - sense amplifiers
     - 710.3
     - 44.4 a column: output buffer 16.5, SR latch and its inverters about
       17, tail 10.2
   * - array
     - 256 bitcells from VDD
     - 706.2
     - 2.76 nA a cell
   * - total
     -
     - 4711
     -

The array draws 1606 nA in all (6.3 nA a cell) once the bitline currents are
added. The control and the array's own VDD current are 1650 nA between them,
and neither can move without a change to the kit latches or the bitcell.

Attempts
--------

Each attempt was run on top of the one before it unless it says otherwise.
read_margin was run at ss and sf, the corners where the read split and the
write completion are smallest.

.. list-table::
   :header-rows: 1

   * - #
     - Change
     - ff (nA)
     - tt (nA)
     - read_margin at ss
     - read_margin at sf
     - Kept
   * - 0
     - none
     - 4711.1
     - 45.3
     - split 167.3 mV, write slack 4.537 ns
     - split 220.4 mV, write slack 5.038 ns
     -
   * - 1
     - WWL and CD pull-ups (MWDP, MCDP) and the cd_p inverter PMOS (MCIP)
       of the row driver at L = 0.2 um, widths unchanged
     - 4297.1 (decoder 571.5)
     - 43.1
     - split 166.9 mV, write slack 4.496 ns
     - split 220.4 mV, write slack 5.027 ns
     - yes
   * - 2
     - RWL pull-up (MRDP) at 3/0.2 um instead of 2/0.13 um
     - 4145.9 (decoder 420.3)
     - 42.4
     - split 84.9 mV, write slack 4.529 ns
     - split 92.0 mV, write slack 5.027 ns
     - no
   * - 3
     - *copy*: write drivers that float WBL and WBLB while WDEN is low, and
       read bitlines precharged only while CLK is low with EN latched high,
       through 1.8/0.2 um precharge devices
     - 3599.4 (columns 1378.2)
     - 38.1
     - not run
     - not run
     - not applicable

No read_margin run read a wrong bit. Attempt 1 moves WWL and CD up by
57 ps at ss and keeps CD 268 ps ahead of WWL. The write rows lose at most
41 ps of slack and the split is unchanged.

Attempt 2 delays RWL by 55 ps at ss. SAE is timed by the replica chain and
does not move, and the bitlines split at about 1.5 mV/ps once RWL is up, so
the split at SAE halves. The row is still met, but the plan's 120 mV target
and most of the margin for the drawn array's bitline load are lost for
150 nA. We reverted it. RWL's pull-up must keep its drive, and only a scheme
that removes its idle Vds (an RWL driven from RDEN, for example) can save
those 14.5 nA a row.

Attempt 3 needs changes to the control (PRE_B from a NAND of clk_b and the
latched EN) and to the write driver (separate NAND gates for the output
PMOS), so it lives only in the copy. On its own, the read bitline part saves
508 nA and the write bitline part 189 nA. Both bitline pairs settle where the
off precharge or driver devices balance the array's stacks, not at 0 V, which
is why the precharge devices are made long. Before it can be adopted, the
precharge must be shown to restore both lines from 0 V within EN's 1 ns setup
at ss, and a read from sagged, unequal bitlines must be added to read_margin
or the pattern. Neither has been run.

Where the rest lies
-------------------

With all three levers the macro still draws about 3.6 uA at ff. What remains
is the control's kit latches (726 nA), the sense amplifiers (646 nA, mostly
the output buffer, the SR latch and the long tail), the write drivers' own
devices (415 nA), the row drivers' RWL pull-ups and CDB pull-downs, and the
array (706 nA from VDD and 319 nA through the bitlines). The 2 uA stretch row
cannot be met by the row driver, decoder and precharge alone.

With the drawn cell and the present periphery
---------------------------------------------

The attempts above ran on the schematic cell with the first StrongARM. Since
then the cell is drawn, the write ends on a replica WWL, and the sense
amplifier is a StrongARM with a stronger tail and larger latch devices for
its read speed and its offset when hot. CI on this state (``signoff run
signoff/jacora.toml``, extracted cell, schematic periphery) gave:

.. list-table::
   :header-rows: 1

   * - Block
     - tt (nA)
     - ff, 105 C (nA)
   * - control
     - 10.4
     - 1033.5
   * - decoder
     - 8.6
     - 570.9
   * - columns
     - 25.5
     - 2771.9
   * - array
     - 7.3
     - 702.1
   * - total
     - 51.8
     - 5078.3

The columns grew by about 700 nA at ff with the new sense amplifier. Its
larger NMOS devices leak more on this kit, where a longer NMOS channel does
not reduce the off current. The stretch row stays unmet. The control's kit
latches, the array's own latches and the read stacks that the precharge
feeds draw about 2.0 uA at ff together (726, 706 and 550 nA in the breakdown
above), the whole of the stretch row, so it cannot be met without new input
latches, a new bitcell and bitlines that float in standby.