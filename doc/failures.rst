Design failures
===============

Each failure we met while building the macro, with its cause and fix.
Figures are from schematic runs of ``signoff sim signoff/jacora.toml BENCH
--corner X`` unless a line says otherwise.

Array on a floating rail
------------------------

- Seen: the first pattern run at tt read every bit right but failed 1658
  cell checks. The high node of every checked cell sank by about 10 mV at
  each write, to 0.76 V by the end, and never recovered. The first power and
  leakage runs (37.7 nA at tt) were made with the same fault.
- Cause: in ngspice 45 a node named like a parameter (VDD, with
  ``.param vdd``) becomes a node of its own, ``{vdd}``, when it stands
  about 100 nodes into an instance line. The array's supply came last of its
  130 ports, so every cell hung on a floating rail charged only by ``.ic``.
  A small deck showed the rename at 100 ports and none at 90.
- Fix: VDD and VSS come first in the ports of the array, the pattern array
  and the decoder. ``tests/test_netlists.py`` fails when a VDD stands past
  the 60th node of any line in ``spice/`` or ``benches/``.

Sense amplifier offset
----------------------

- Seen: ``sa_offset`` gave a 25.9 mV offset sigma over 30 samples at tt,
  against the 8 mV budget; single samples reached 41 mV.
- Cause: with the bitlines near VDD and a 2 um tail, both mid nodes fell to
  about 50 mV within 0.1 ns of SAE. The input pair went into triode before
  the latch took over, so the latch NMOS offset reached the input nearly in
  full. Runs with mismatch on one pair alone gave 7.5 mV from the input pair
  and 10.3 mV from the latch NMOS even at 3u/0.6u. Larger devices alone
  reached 10 to 12 mV.
- Fix: a weak tail (0.3u/1u), so that the input pair works near threshold
  with more gain before the latch, an input pair of 5u/0.5u and latch NMOS
  of 3u/0.6u. Sigma is now 6.19 mV at tt. SAE to Q grew from 0.48 ns to
  1.8 ns at tt and 2.36 ns at ss.
- The slower amplifier no longer resolved within the bench's 0.8 ns SAE
  pulse, so the bench cycle is now 4 ns with a 2.5 ns pulse, closer to the
  macro, where SAE stays high until CLK falls.

Replica chain too slow
----------------------

- Seen: with four 0.25 um stages before the SAE tap, the read bitlines had
  split 769 mV at SAE at tt and 547 mV at sf, and the early-tap fault still
  left 96 mV at sf, above the 72 mV row, so the fault went uncaught.
- Cause: the read stack discharges the bitline in about 0.25 ns, much faster
  than the chain was timed for.
- Fix: 0.18 um stages. The split at SAE is now 167 mV at ss and 220 mV at sf
  (with the new sense amplifier's input load), and the early tap gives 25 mV
  at sf and 38 mV at tt.

Read energy measure
-------------------

- Seen: ngspice printed ``insertnumber: fails`` and the read energy as
  ``failed``.
- Cause: a ``.meas ... param=`` line on another measure's result, in a deck
  run from ``.control``.
- Fix: the energy is measured and computed with ``meas`` and ``let`` in
  ``.control``, with the window written out from the timing parameters.

Critical charge moved with the time step
----------------------------------------

- Seen: the bisected threshold moved by 5 % between runs with different
  maximum steps.
- Cause: ngspice's own step placed too few points on the 0.1 ns pulse.
- Fix: breakpoints every 5 ps through the pulse; the threshold now moves by
  less than 0.2 %.

Initial conditions on absent nets
---------------------------------

- Seen: an ngspice error in the qcrit deck for one variant of the cell.
- Cause: ``.nodeset`` named a net that the cell does not have.
- Fix: the deck sets only the nets that exist.

SNM deck lost its variable
--------------------------

- Seen: ``Bad syntax`` in the snm deck after a change to its plots.
- Cause: ``$&top`` was used after the plot it belongs to was left.
- Fix: ``set top = $&top`` while the plot is current.

Load cell test case
-------------------

- Seen: the load-cell script refused a synthetic test cell.
- Cause: the test cell had one read stack, and the script's check on the
  RWL load needs both.
- Fix: the test cell has both stacks, as the real cell does.

xschem exit status
------------------

- Seen: ``make netlists`` stopped on a good netlist.
- Cause: xschem exits with status 10 after writing some netlists.
- Fix: the Makefile ignores the status and checks that the netlist holds the
  cell's ``.subckt`` and ``.ends`` instead.
