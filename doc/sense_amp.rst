Sense amplifier
===============

Each column reads through a StrongARM whose outputs, set_b and reset_b, drive
a NAND SR latch drawn beside them, and an inverter from latch_b drives Q. SAE
high evaluates, and SAE low resets set_b, reset_b and the mid nodes to VDD,
which is the NAND latch's hold state, so Q holds until the next read.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Why
   * - MTAIL
     - 2.4 / 0.5, six fingers
     - at half the width the decision took 0.12 ns longer at tt
   * - MIN1, MIN2
     - 6 / 0.6
     - input pair, a third of the offset at ff
   * - MNL1, MNL2
     - 6 / 0.51
     - the largest share of the offset
   * - MPL1, MPL2
     - 3 / 0.52
     - the smallest share of the offset, and a shallow common-mode dip
   * - MRS, MRM, MEQ
     - 0.5 / 0.13
     - reset and equalize in a 1.5 ns SAE low phase
   * - MNS, MNR
     - 1.0 / 0.13
     - set_b and reset_b on the VSS side of each NAND's stack
   * - MPS, MPR
     - 0.3 / 0.13
     - the only latch devices whose gate charge can follow the latch state
   * - MNSF, MNRF, MPSF, MPRF
     - 1.0, 0.3 / 0.13
     - the latch's feedback
   * - MPO, MNO
     - 1.2, 0.6 / 0.13, two fingers
     - Q into an inv_2 and the controller

The old amplifier passed set_b and reset_b through low-trip inverters to a
NOR latch and a two-stage buffer, four gate delays from the StrongARM to Q.
The NAND latch takes two on a rising Q and one on a falling Q.

Latch load and hysteresis
-------------------------

Both StrongARM outputs fall together before they part, to 0.55 V at ss and
0.65 V at ff, and the loser recovers. The NMOS on set_b sits under the stack,
so its channel stays at VSS in both latch states. The PMOS on set_b (MPS)
turns on in that dip, and its gate charge then depends on whether latch is
high or low, so the last decision moves the next threshold. We held MPS at
the smallest width that still gives the latch its speed:

.. list-table::
   :header-rows: 1

   * - MPS
     - Hysteresis, worst corner
     - SAE to Q at ss, rising / falling
   * - 0.8 um, loaded latch nodes
     - decisions alternate near the threshold at ss
     -
   * - 0.8 um
     - 1.5 to 3.5 mV over 30 samples at ff
     - 0.81 / 0.69 ns
   * - 0.35 um
     - 2.23 mV at sf
     - 0.79 / 0.77 ns
   * - 0.3 um
     - 1.23 mV at sf
     - 0.80 / 0.81 ns

The figures come from work copies of ``sa_systematic`` on the schematic, with
0.5 mV steps except the first two rows (1 mV). The drawn amplifier gives 1.25 mV
at sf and 0.24 mV at most at the other corners (``sa_systematic``, extracted,
the row ``sa_hysteresis`` of at most 2 mV), with SAE low for 1.5 ns against
the macro's 10 ns.

Offset and read energy
----------------------

We split the offset of the old StrongARM sizes by giving the kit's mismatch to
one pair at a time (work copy of ``sa_systematic`` at ff, 30 samples,
schematic, new latch):

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Sigma at ff
   * - input pair alone (2.5 um2 a device)
     - 4.79 mV
   * - NMOS latch pair alone (3.6 um2)
     - 5.75 mV
   * - PMOS latch pair alone (2.0 um2)
     - 3.00 mV
   * - every device
     - 8.15 mV

The read energy follows the gate area of all three pairs about equally,
because the input pair's channel charge also comes from the reset mid nodes.
Halving the width of the input pair saved 35 fJ of 190 fJ a decision at tt,
the NMOS latch pair 33 fJ, the PMOS latch pair 14 fJ and the tail 9 fJ (work
copies of ``sa_systematic``, schematic). We first cut the three pairs to
about 65 % of their area. On the old offset bench, whose 0.8 ns SAE pulse
left a dead band, that gave 7.14 mV at ff, but on the bench that holds SAE
high it gave 8.78 mV, over the 8 mV row (work copies, schematic). Sigma of
30 samples moves by about 13 % from one draw of the kit's mismatch to
another, so we kept the old gate area and took the saving from the wiring
and the latch:

.. list-table::
   :header-rows: 1

   * - Pairs (input, NMOS latch, PMOS latch, um2 a device)
     - Sigma at ff, same draw
     - Read energy at tt
   * - old amplifier: 2.5, 3.6, 2.0
     - 8.11 mV
     - 164.0 fJ
   * - old pairs, NAND latch
     - 7.94 mV
     - 131.3 fJ
   * - 2.65, 2.39, 1.04, NAND latch
     - 8.78 mV
     - 103.5 fJ

These come from work copies of ``sa_offset`` and ``sa_read`` with the
schematic amplifier, cells and precharge, on one draw of 30 samples. The
drawn amplifier takes input 3.6, NMOS latch 3.06 and PMOS latch 1.56 um2 a
device, with the drawing's gate lengths raised rather than its widths, so
that the cell keeps its height:

.. list-table::
   :header-rows: 1

   * - Figure (drawn amplifier, extracted)
     - tt
     - ff
     - Run
   * - Offset sigma, 30 samples
     - 5.59 mV
     - 6.26 mV
     - ``sa_offset``
   * - Read energy
     - 185.2 fJ
     - 242.7 fJ
     - ``sa_read``
   * - SAE to Q on the real bitlines, rising / falling
     - 0.744 / 0.771 ns
     - 0.607 / 0.624 ns
     - ``sa_read``
   * - Systematic offset / hysteresis of the real bitlines
     - -3.55 / 1.18 mV
     - -3.97 / 1.18 mV
     - ``sa_read``

The old drawn amplifier read 272.2 fJ at tt on the same bench, so the read
energy fell by 32 %, and the 150 fJ goal is missed. Most of the rest is
gate charge. The drawing carries 46.0 fF of wiring against 86.9 fF, and
set_b and reset_b 10.6 and 10.7 fF each against about 21 fF (signoff's
extraction of the drawn amplifier).
