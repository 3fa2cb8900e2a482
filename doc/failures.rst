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

Whole-macro runs too slow
-------------------------

- Seen: the pattern at ss did not finish within its 40 minutes, while tt,
  sf, ff and fs took 18 to 20 minutes. The power bench needed 25 minutes
  at tt, and 8.5 of them for its first 30 ns.
- Cause: the operating point of the whole macro went to dynamic gmin
  stepping, about 10 minutes at tt for the full array and more at ss. At
  reltol 1e-4 the pattern also took 1.8 times the steps of ngspice's
  default 1e-3.
- Fix: the pattern and power decks start their transient with ``uic`` from
  the ``.ic`` states, and the whole-macro decks run at reltol 1e-3. A 60 ns
  pattern at ss then took 39 s. Under ``uic`` the capacitors start
  uncharged; the cells settled from their ``.ic`` within 10 ns at ss. The
  leakage deck keeps its operating point, because from ``uic`` its window
  still read 73 nA against 45 nA at tt.

Power window past the end of the run
------------------------------------

- Seen: ``supply: window 60.0 to 260.0 ns is outside the run``.
- Cause: the run stopped exactly on the last clock edge, where the window
  ends, and the last time point fell a rounding step short of it.
- Fix: every stimulus runs 1 ns past its last edge.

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
  (with the new sense amplifier's input load), and the early tap gives 22 mV
  at sf and 34 mV at tt.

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

Drawn cell: q merged with nq
----------------------------

- Seen: LVS of the first drawn bitcell found one NMOS and one PMOS too few,
  and q and nq on one net.
- Cause: the cross-coupling vias were drawn inside the half-cell that the
  script mirrors, so each via's mirror copy landed on the other node's wire.
- Fix: the cross-coupling vias are drawn once, outside the mirrored half.

Drawn cell still simulated as a schematic
-----------------------------------------

- Seen: qcrit gave the schematic's figures after the bitcell got its layout
  key in ``signoff/jacora.toml``.
- Cause: in a configuration of kind models, a cell's ``netlist`` key takes
  precedence over its layout.
- Fix: the bitcell has ``layout`` and ``parasitics = "c"`` and no
  ``netlist`` key.

Bitline loads counted twice
---------------------------

- Seen: ``read_split`` fell to 25.8 mV at ss once the load cells were
  measured on the extracted cell.
- Cause: the read_margin deck still carried its estimated 12 fF row and
  15 fF column wire loads on top of load cells that now hold their wiring.
- Fix: the estimates are gone. The split is 86.6 mV at ss on the extracted
  cell (``signoff sim signoff/jacora.toml read_margin --corner ss``).

Measure on a node difference
----------------------------

- Seen: ``no such vector`` from a ``.meas`` on ``v(a,b)`` of two inner
  nets of the extracted cell.
- Fix: ``par('v(a)-v(b)')``.

Substrate tie implant too small
-------------------------------

- Seen: DRC pSD.k on the lone bitcell.
- Cause: the substrate tie's pSD was below 0.25 um2.
- Fix: it is 0.70 by 0.36 um.

Wide-metal script blind
-----------------------

- Seen: our wide-metal space script reported no violation on test layouts
  with spaces 10 nm below the rule.
- Cause: KLayout's separation check shields by default, and the wide lines
  are cut from the same metal that they are checked against.
- Fix: shielding is off. A third shape cannot fit in a gap this narrow
  without breaking the minimum width and space, so no false pair is added.

Longer RWL pull-up cut the read split
-------------------------------------

- Seen: with the RWL pull-up at 3/0.2 um instead of 2/0.13 um, for its
  leakage, the split at SAE fell from 166.9 to 84.9 mV at ss and from 220.4
  to 92.0 mV at sf (schematic).
- Cause: RWL rose 55 ps later while the replica chain fired SAE at the same
  time, and the bitlines split at about 1.5 mV/ps.
- Fix: reverted; the RWL pull-up stays at 2/0.13 um.

Write ended under an open row
-----------------------------

- Seen: in ``read_margin`` at ss the node written low rose 79 mV about
  0.9 ns after CLK fell, and qc overshot to 1.13 V. With the inputs changing
  at the 0.5 ns hold limit, so that the latches pass the inverse data, the
  rise was 117 mV.
- Cause: the input latches open when CLK falls and passed the next cycle's
  D to the write drivers, and WDEN fell with CLK, while WWL stayed high
  until about 1 ns after CLK fell at ss. WBLB returned high under a
  conducting access device.
- Fix: WDEN now falls only after a replica WWL has fallen (a row driver
  that is always selected, with the access gates and wire of a row), and
  the A and D latches stay closed until WDEN is low. The rise is now 0 mV
  at every corner, and the ``write_end_rise`` row holds it.

Operating point lost with gated latches
---------------------------------------

- Seen: ``read_margin`` stopped at ss with ``Transient op failed, timestep
  too small`` once every input latch waited for WDEN.
- Cause: EN and WE reach WDEN through the access and write enables, so
  their latches closed a loop through WDEN. The loop is open in logic while
  CLK is low, but gmin and source stepping did not find the solution.
- Fix: only the A and D latches wait for WDEN. EN and WE keep the plain
  clock, since they only act through the access phase gate.

Slow read
---------

- Seen: CLK to Q was 2.82 ns at ss against the 3 ns stretch row. SAE came
  1.08 ns after CLK, the StrongARM took 0.85 ns to pull set_b down and the
  SR latch and buffer another 0.89 ns, most of it in the slow set_b edge.
- Cause: the StrongARM's 0.3u/1u tail, chosen for its offset, also carried
  the whole regeneration current.
- Fix: a double-tail latch. A first stage with a 1u/0.5u tail and an
  8u/0.5u input pair discharges di_set and di_reset, and a second stage
  with its own 2u PMOS tail regenerates as soon as the faster di node
  releases its output. The latch offset is divided by the first stage's
  gain, so the tail no longer trades speed for offset. CLK to Q is now
  1.83 ns at ss and 1.54 ns at sf in ``read_margin``.
- Sizes tried, 30 samples of ``sa_offset`` at tt: a 1u/0.5u tail with a
  small second stage gave 10.9 mV; larger second-stage devices 7.4 mV; a
  0.5u/1u tail on top 6.7 mV at 226 fJ a read; the 8u input pair 6.8 mV at
  199 fJ, which we kept; a second stage with 0.5u-long reset devices
  9.7 mV. A second stage powered through PMOS devices gated by di_set and
  di_reset changed its decision several times within a sweep, because its
  supply node kept the last cycle's charge, so it was dropped.

Read split thin on the drawn cell
---------------------------------

- Seen: with the drawn cell and the double-tail latch, the split at SAE was
  79.0 mV at ss against the 72 mV row (``signoff sim signoff/jacora.toml
  read_margin --corner ss``).
- Cause: the drawn RWL carries about 1.85 fF of wiring a cell against the
  0.75 fF estimate, so RWL rises later while the replica chain fires SAE at
  the same time. The split grows about 1.2 mV/ps at SAE there.
- Fix: the replica chain stages are 0.2 um long instead of 0.18 um. The
  split is 115.4 mV at ss, CLK to Q 1.86 ns, and the early-tap fault still
  gives 55.3 mV at ff, its closest corner.

Double-tail latch offset hot
----------------------------

- Seen: the double-tail latch met the offset budget at tt (6.76 mV over 30
  samples) but gave 10.4 mV at ff, 1.08 V, 105 C and 14.8 mV at ff, 1.32 V,
  105 C in the crossings (``signoff sim crossings/jacora_crossings.toml
  sa_offset --corner ff_low --samples 30``, and ``ff_wcs``). A 16u/1u input
  pair stopped the offset sweep from resolving, and a 1u/1u tail gave
  11.9 mV at ff_low.
- Cause: hot and fast, the first stage integrates for less time, so its gain
  no longer hides the second stage's mismatch.
- Fix: back to a StrongARM, which the specification names, with a stronger
  tail and larger devices (next three notes).

StrongARM offset hot
--------------------

- Seen: a StrongARM with a 1u/0.5u tail, 3u/0.6u latch NMOS and 2u/0.2u
  latch PMOS gave 8.04 mV at tt; with faster inverters after it, 6.51 mV at
  tt but 8.69 mV at ff, 1.32 V, 105 C.
- Cause: shifting each device's gate by 20 mV showed the cross-coupled NMOS
  pair counting 1.6 times in the offset at tt, the input pair once and the
  PMOS pair 0.5 times, rising to about once at ff.
- Fix: latch NMOS 12u/0.6u and latch PMOS 4u/0.4u, a 1.2u/0.5u tail.

StrongARM hysteresis
--------------------

- Seen: 27 mV of hysteresis at ff in a nominal run, and 19 to 39 mV over
  the samples.
- Cause: the last decision left set_b and reset_b 10 mV apart at the next
  SAE edge.
- Fix: a 0.5u PMOS equalizer joins set_b and reset_b while SAE is low. The
  hysteresis is within the bench's 1.1 mV half step at every corner tried.

Slow output edge
----------------

- Seen: CLK to Q 2.27 ns at ss, 320 ps of it from set_b to set through a
  weak 0.3u/0.6u inverter.
- Fix: 1u/1.5u inverters with their trip point kept low, a wider NOR latch
  and a 1.6u/0.8u first buffer stage. CLK to Q is 2.135 ns at ss and
  1.912 ns at sf (``read_margin``, drawn cell).

Leakage operating point
-----------------------

- Seen: the leakage deck spent 5 to 10 minutes at tt in dynamic gmin
  stepping before its 200 ns transient. ngspice's transient operating point
  (``optran 0 0 0 100n 100u 0``) stopped with ``timestep too small``.
- Cause: the operating point of the whole macro does not converge by
  Newton's method from zero, and a transient started with ``uic`` needs tens
  of microseconds before the stacks of idle devices reach their leakage
  balance.
- Fix: the deck starts with ``uic`` from the cells' ``.ic`` and runs 100 us
  with steps of up to 2 us, and the window is 50 to 90 us. At tt it reads
  45.30 nA, as the operating point did, in 35 s.

A few millivolts read as a missing prefix
-----------------------------------------

- Seen: signoff would not judge ``write_end_rise_mv`` at 1.878 against its
  70 mV limit, because so small a value looked like a figure printed
  without its unit's prefix.
- Fix: the read_margin bench lists ``write_end_rise_mv`` under
  ``as_printed``. The post script prints it in mV, and its tests check a
  known rise in mV.

Second descending March element started at word 0
-------------------------------------------------

- Seen: the first run of the controller's cocotb bench took 130 operations
  and 131 cycles to test_done. The fault-free run failed at word 1, and the
  first wrong operation was number 112, a read of word 0 where word 15 was
  expected.
- Cause: at the end of an element the controller loaded word 15 only after
  element 2. On the way into element 4 (down r1 w0) it loaded word 0, and
  since that element counts down it ended at once. Element 5's r0 then found
  ones in words 1 to 15.
- Fix: word 15 is loaded after element 2 and after element 3. The bench's
  sequence check compares every operation with March C- from the reference,
  so a wrong start address fails it.

Port buffers spent the user-pin setup
-------------------------------------

- Seen: with the stock flow the setup slack at the slow corner was
  -0.02 ns on we to mem_we, and the flow's timing repair could not mend it.
  The path took 0.52 ns against its 0.5 ns budget (input port buffer 0.10,
  nor2b 0.11, a21o 0.17, output port buffer 0.14).
- Cause: the stock flow puts a buffer on every port, which spent 0.24 ns of
  the mux's 0.5 ns.
- Fix: ``DONT_BUFFER_PORTS = 1``. The slack became +0.154 ns, with the
  macro's 1 ns and 0.5 ns and the user pins' 1.5 ns unchanged.

Unclocked test and reset inputs
-------------------------------

- Seen: with test and rst_n bounded only by ``set_max_delay``, the timing
  run's ``check_setup`` flagged the D input of the ``selected`` register as
  unconstrained and both ports as missing input delays.
- Cause: a maximum delay from a port with no input delay leaves the path
  without a launching clock.
- Fix: both get input delays against the rising edge, and the flow's report
  reader fails on any ``check_setup`` output.

Latch currents swept with the plates held
-----------------------------------------

- Seen: the model's first latch current surface tripped at 0.88 V on one
  side and 0.1 V on the other.
- Cause: the sweep held qc and nqc with the gates conducting, so the gate
  currents were added to the latch's.
- Fix: the latch is swept with qc and nqc floating, so the gates carry
  nothing at DC.

Model clipped past the sweep
----------------------------

- Seen: under the gate-polarity fault the model bench stopped with "the
  high end 160 does not flip", while the struck node ran to 25 V in the
  model against 2.2 V in the transistors.
- Cause: the current sweeps stopped 0.5 V above VDD and were held constant
  beyond it. The old latch sweep also drove CD high, which turns on TN1 when
  its gate is contacted to CD.
- Fix: the sweeps run from 0.6 V below ground to 1.2 V above VDD and are
  continued straight past their edges, and the latch is swept with the plates
  floating.

Row driver gates too close to the implant edges
-----------------------------------------------

- Seen: the first DRC of the drawn row driver failed pSD.i on 23 PMOS gates
  and pSD.j on 16 NMOS gates (``signoff run signoff/row_driver.toml --only
  drc,lvs``).
- Cause: pSD enclosed the PMOS gates by the 0.18 um that it gives an Activ
  edge, and the substrate tie's pSD stood 0.24 um from the NMOS gates. Both
  rules ask 0.30 um of a gate.
- Fix: the PMOS diffusion ends at y = 3.9 and the NMOS diffusion starts at
  y = 0.5, with pSD 0.30 um past the PMOS gates. The N-well edge moved down
  to y = 2.55 to keep its 0.31 um around the 1 um PMOS fingers.

Via pads reaching into the next track
-------------------------------------

- Seen: the same run failed M2.b at 16 places, M1.b at the two WWL vias,
  M3.c1 at both supply straps and NW.e at the left end of the well tie.
- Cause: every Via1 pad had its Metal2 endcap across the track, 0.145 um
  from the via's centre, so it came within 0.165 um of the next track. The
  WWL vias (y = 0.405) had their Metal1 endcap downwards, 0.14 um from the
  VSS rail. The Metal3 straps ended on their rail vias, and the well tie
  began 0.2 um from the well's edge.
- Fix: the Metal2 endcap runs along the track and, next to the VSS rail,
  the Metal1 endcap runs sideways. Each strap runs 0.145 um past its via,
  and the ties start 0.3 um in. DRC and LVS then passed, and so did the
  kit's three decks on a trial placement of row 0 and a mirrored row 1 at
  the array's left edge.

Extracted replica chain slower than its schematic
-------------------------------------------------

- Seen: START to SAE took 0.426 ns at ss on the extracted chain against
  0.347 ns on the schematic, and 0.251 against 0.214 ns at fs
  (``signoff sim signoff/replica_chain.toml replica_chain``, with and
  without ``--schematic``). CD_END came 0.15 ns later at ss.
- Cause: each drain has 0.5 um of diffusion beyond its gate, which leaves
  room for the vias, so the extraction gives it 0.15 um2 of junction. The
  wiring adds 5.9 fF over the six stages, where the schematic carried
  0.5 fF on SAE and on CD_END.
- Fix: none needed. The split at SAE rose with the delay, from 109.7 mV
  with the schematic chain and row driver to 115.4 mV with the extracted
  ones at ss, and read_margin's CLK to Q grew from 2.116 to 2.219 ns
  (``signoff sim signoff/jacora.toml read_margin --corner ss``).

Early SAE tap no longer simulated
---------------------------------

- Seen: once the replica chain had its layout key, ``sae_tap_early``
  patched only the schematic, which the macro's benches no longer simulate.
- Cause: a cell with a layout key is simulated from its extracted GDS, even
  where LVS fails.
- Fix: the patch moves the SAE label two stages early in the layout script
  as well, and its build remakes the GDS. A patched copy read a split of
  21.9 mV at ff against the 72 mV row (``signoff sim signoff/jacora.toml
  read_margin --corner ff``, extracted chain).

Metal2 pad under its minimum area
---------------------------------

- Seen: the first DRC of the drawn precharge failed M2.d (area at least
  0.144 um2) at the RBLB drain, ``signoff run signoff/precharge.toml``.
- Cause: the Metal2 landing of the Via1 and Via2 stack was a 0.3 um square,
  0.09 um2.
- Fix: the landing runs on into the route to the equaliser, so it is one
  shape.

Write driver fingers on the wrong source
----------------------------------------

- Seen: the first LVS of the drawn write driver found 10 NMOS against 8,
  with WBL and WBLB each on one more NMOS and two nets left unmatched.
- Cause: the NMOS row took its contacts in the PMOS row's order, so the
  column that is VDD for the PMOS driver was pull_bl for the NMOS, and the
  first NMOS driver finger ran from pull_bl to WBL.
- Fix: the NMOS row runs VSS, pull_bl, VSS under the NOR, so both driver
  fingers have VSS as their source, and pull_bl reaches its track from the
  middle contact.

Write driver well at the column edge
------------------------------------

- Seen: DRC of the write driver alone failed NW.c at the outer PMOS
  diffusions and NW.e at the ends of the N-well tie.
- Cause: the contacts sit on a fixed pitch from the outer edge, so the PMOS
  diffusion starts 0.245 um from the edge against the 0.31 um that the well
  must enclose it by.
- Fix: the N-well reaches 0.07 um past both column edges. In the core it
  overlaps the mirrored neighbour's well and the two merge.

Substrate tie implant at the abutment
-------------------------------------

- Seen: the kit's DRC on a test placement of three mirrored column slices
  (the array's bottom row, the precharge and the write driver) found pSD.b
  twice, between the write drivers' substrate ties.
- Cause: the ties' pSD stopped 0.1 um short of each column edge, so two
  mirrored neighbours left a 0.2 um gap against a space of 0.31 um.
- Fix: the tie implant runs to both column edges and merges with the
  neighbour's.

Precharge coupling PRE_B to one read bitline
--------------------------------------------

- Seen: with the first drawn precharge and write driver extracted, the read
  split at SAE fell from 325.1 mV to 310.4 mV at tt (read_margin). The
  extraction coupled PRE_B to RBL by 0.48 fF and to RBLB by 0.22 fF.
- Cause: the equaliser's gate ran across the column, with RBLB reaching it
  from below and RBL from above, so RBL's route lay next to PRE_B.
- Fix: the equaliser's gate runs along the column, and both lines reach it
  on the same Metal2 track from either side. The extraction gives 0.278 fF
  from PRE_B to each line, and the split is 317.3 mV at tt and 115.2 mV at
  ss (116.8 mV at ss with the schematic leaves), with the read lines run
  through the whole precharge.

Offset sweep too slow on the real bitlines
------------------------------------------

- Seen: the first offset deck with the read stacks, 88 reads of one
  sweep in a single transient with 16 extracted cells on the bitlines, had
  not finished one sample at tt after 2 minutes. The ramp deck took 11 s.
- Cause: every step of a 266 ns transient carries the 16 cells, the
  precharge and the amplifier, and most of the 88 reads are far from the
  decision.
- Fix: the deck searches by bisection on the RWL width in its control
  section, one 3.4 ns read a run, two timed reads and eleven search reads
  a sample. Two samples took 32 s on two cores.

Measures lost between the runs of the search
--------------------------------------------

- Seen: ``no such vector as v(rbl,rblb)`` in ``meas ... find``, and after
  the second run ``vector delay_rise is not available``.
- Cause: a measure takes a vector, not a node pair, and ``destroy all``
  removes every measure with the plot of its run. A ``let`` made after a
  run also lands in that run's plot.
- Fix: the split is a ``let`` vector before the measure, and every value
  that must outlive its run is kept in a control variable and read back in
  the const plot.

First drawn sense amplifier
---------------------------

- Seen: DRC gave 110 M1.b, 62 M2.c1, 40 V2.c1, 20 Metal2 off-grid, 2 M2.d
  and 2 Cnt.b errors, and LVS found one SAE gate of the reset devices on a
  net of its own.
- Cause: tracks ended 5 nm past their vias, where an end needs 50 nm.
  Metal1 fingers 0.16 um wide between 0.21 um pads and landings left 25 nm
  notches. With 0.13 um gates a pad's Metal1 sat 0.155 um above the next
  diffusion column and 0.045 um to its side, 0.16 um apart. Short tracks
  were centred on 2.5 nm, 0.72 um tracks sat exactly on the Metal2 area
  limit, and the ties' contacts were 0.14 um apart. The reset row's centre
  pad had no Via1, left out to keep it from stacking under the bus's Via2.
- Fix: tracks end 0.15 um past their outer vias and are at least 0.75 um
  long, fingers are 0.21 um wide, pads sit 0.41 um above their Activ,
  every shape is snapped to 5 nm, the tie contacts are 0.5 um apart, and
  the centre pad gets its Via1 with the Via2 stacked on it.

Systematic offset of the drawn amplifier
----------------------------------------

- Seen: with both pairs common-centroid, ``signoff run
  signoff/sense_amp.toml`` (extracted amplifier) gave 5.3 mV at tt and
  5.2 mV at sf, and no value at ss, ff and fs, whose offsets lay beyond the
  ±6 mV sweep. The schematic gives 0.0 mV.
- Cause: the wiring, not the devices. Averaging each mirrored pair of
  extracted capacitances in a copy of the tt netlist took the offset to
  0.0 mV when done for set_b and reset_b alone. set_b's gate track to the
  SR latch's inverter ran 3.5 um beside reset's track in both latch
  sections (1.7 fF against 0.02 fF the other way round), and set_b carried
  1.6 fF to latch_b that reset_b did not have. Once those were gone,
  reset_b was the heavier node by 0.9 fF, mostly from latch_b's bus running
  past its last via beside reset_b, the VDD straps crossing only reset_b's
  bus, reset_b's gate climbs in the latch rows and the tail's strap beside
  set_b. About 7 mV a femtofarad of imbalance on these nodes.
- Fix: in both SR latch sections set_b and reset_b now run side by side
  between the latch and latch_b tracks, all four over the same span, with
  set and reset on tracks of their own. The latch_b bus sits at 5.55 um,
  mirroring latch, latch's and reset_b's buses run on to match the lengths
  beside them, two VDD straps reach back over set_b's bus, set_b's pads
  carry stubs as tall as reset_b's climbs, the input rows sit one track
  higher and Q runs down the centre. Offsets from -0.19 to -0.49 mV at the
  five corners, area 230.43 um2 from 222.56 um2.
- The sweep now spans ±48 mV in 1 mV steps, so the missing-dummy fault
  (-17.6 to -27.6 mV with the doubled tail below) gives a figure. At ss the
  previous decision's kickback shifts the sampled input by up to 0.25 mV
  where the decision changes, which split a sweep at the 20 % step
  tolerance. A sweep now runs on while neighbouring steps of one sign are
  within a factor of two of each other.

Read enable through a NOR2
--------------------------

- Seen: ending RWL after SAE with RDEN made by a NOR2 of the read phase
  and SAE delayed RWL's rise by about 100 ps, and the split at SAE fell to
  94 mV in read_margin.
- Cause: the NOR2's series PMOS drove the row drivers' RDEN line slowly.
- Fix: RDEN is an inv_2 after a nand3_1 of the access phase, WE_B and
  SAE_N, so the line is driven by an inverter again. Since the read path's rebuild
  it is an inv_4 after a nand2_2 of the access phase and an and2 of WE_B and
  SAE_N.

One name for two helpers in the layout script
---------------------------------------------

- Seen: the column periphery brought a second ``TRACKS`` table into the
  layout script beside the row driver's, and the sense amplifier a
  ``track`` function with another signature than the row driver's. In one
  module the later definition replaces the earlier one.
- Cause: each leaf had been written in a branch of its own with its own
  helpers and table names.
- Fix: the write driver's table is ``DRIVER_TRACKS`` and the row driver's
  single-line helper is ``run_metal2``.

Sense amplifier at its neighbours in the core
---------------------------------------------

- Seen: the first core with the sense amplifier as its third slice failed
  DRC with 32 Cnt.b, 38 V1.b and 56 M1.e errors, and after the first fix 38
  M2.b, while the amplifier alone was clean.
- Cause: the amplifier's substrate tie contacts sat on its top rail, 0.04 um
  from the write driver's tie row. Its strap vias sat 0.15 um in from the
  column edge, 0.11 um from their mirrors in the next column. The VSS strap
  and its mirror merged into a 0.54 um line, which needs 0.22 um of space,
  and the input and latch rows' outer diffusions were 0.185 um from it.
  The moved vias then left their Metal2 tracks 0.055 um short of the edge.
- Fix: the tie contacts sit 0.2 um below the rail's centre at 2.0 and 2.5 um,
  the strap vias sit 0.205 um in on a Metal1 pad with their tracks carried
  to the edge, and the VSS strap is 0.2 um wide.

Core read bench with a different instance name
----------------------------------------------

- Seen: ngspice stopped with ``.ic syntax error`` on the core read bench
  after ``IC on non-existent node - xcore.xarray_xcell_0_0_q``.
- Cause: the generated initial conditions name the core ``xcore`` and the
  bench named it ``xdut``.
- Fix: the bench's instance is ``xcore``.

Slow decision on the extracted core at ss
-----------------------------------------

- Seen: core_read gave 2.57 ns from RDEN to Q at ss against its 2.5 ns row,
  with the amplifier taking 1.72 ns from SAE to a rising Q
  (sa_systematic, ss, extracted amplifier).
- Cause: the amplifier sized for read energy kept the 1.2u/0.5u tail, whose
  current sets the evaluation time of the larger latch nodes.
- Fix: the tail is 2.4u/0.5u in two fingers, and SAE to Q at ss is 1.42 ns.
  core_read at ss is 2.38 ns. The systematic offset stays within
  0.06 to 0.50 mV.

Read access over 3 ns at ss with the drawn periphery
----------------------------------------------------

- Seen: the CI run's pattern gave 3.039 ns from CLK to Q at ss with every drawn
  leaf extracted, against the 3 ns stretch row, where the schematic
  periphery had given 2.309 ns.
- Cause: the sense amplifier, sized for read energy and extracted, carries
  about 21 fF on each of set_b and reset_b and decides slowly at ss. Its
  rising Q is the slower edge, 1.42 ns from SAE against 1.21 ns falling
  (sa_systematic, ss).
- Fix: not made yet. Doubling the tail took 0.3 ns off, not enough. The
  levers left are a stronger Q buffer for the rising edge and shorter
  set_b and reset_b tracks, with the SR latch beside the StrongARM's
  outputs rather than across the column.

Pattern still over its time
---------------------------

- Seen: with KLU and a 1 ns maximum step the pattern took 30.1 to 31.6
  minutes a corner in CI, and CI 45.4 minutes.
- Cause: the options took a quarter of the time steps off on the schematic
  periphery, and the extracted periphery, with its parasitic capacitors in
  every column, took the gain back.
- Fix: not made yet. The pattern can be split into two decks of 34 cycles,
  the second starting from the states that ``jacora/sequence.py`` writes as
  ``.ic`` lines.

Offset sample lost to a metastable read
---------------------------------------

- Seen: ``signoff sim signoff/jacora.toml sa_offset --corner tt`` on the
  drawn amplifier gave no figure for sample 1. Q was 0.496 V at the end of
  the search read at 21.9 ps of RWL width, so the deck printed no offset and
  the row could not be judged.
- Cause: the bisection closes in on the amplifier's threshold, and a read
  close enough to it leaves the latch undecided within the 3.4 ns run.
- Fix: a search read that leaves Q undecided is taken as the threshold, and
  its split is the sample's offset (1.53 mV for that sample). The widest
  reads of both rows must still resolve, or the sample fails.

Pattern stopped at ss, 1.08 V and 105 C
---------------------------------------

- Seen: the pattern at ss with 1.08 V and 105 C, inside the specification's
  ranges but at none of the locked corners, stopped at 422.6 ns with
  "timestep too small" on the node ``test``, during the SAE edge of the read
  in cycle 20, and gave no figure.
- Cause: the solver, not the circuit. Up to the stop ``test`` sat at
  0.37 uV, held by its driver, and SAE rose as in every other read. At that
  edge gear cut its step, and a quiet node near 0 V then failed the 1 uV
  voltage test on rounding noise at every smaller step. With abstol
  relaxed to 100 pA the run stopped at the same time on another quiet node
  (``xbist.n102``), and without KLU on ``test`` again.
- Fix: vntol is 10 uV in the pattern deck. The read in cycle 20 resolves
  and the read access at ff is the same to the last digit on the first
  420 ns. ``make pattern-crossings`` ran the whole pattern there
  (``doc/crossings.rst``).

The trapezoidal method misses the pattern's read access
-------------------------------------------------------

- Seen: the pattern with the trapezoidal method gave read access 3.6 %
  below gear at ff, 1.9 % below at sf and 5.4 % above at fs, although it
  was within 0.4 % at tt and ss and took 17 to 25 % fewer iterations.
- Cause: it crossed Q's edges in a few large steps, so the 50 % point lay
  on a straight line between distant points. Against reference runs at
  reltol 1e-4 it was up to 4.1 % early at ff and gear 1.3 % late
  (``doc/cpu.rst``).
- Fix: the pattern and the power deck keep gear. A trapezoidal setting
  that resolves the edges (trtol 2) took more iterations than gear.

Offset search across the runt pulse at ff
-----------------------------------------

- Seen: in sa_offset at ff five of the 30 samples end their bisection with
  a step of 2.8 to 5.6 mV between the last two reads, against about
  0.3 mV for the rest.
- Cause: a width of zero reads no row, while the smallest nonzero width is
  a full 100 ps trapezoid of RWL through its 50 ps edges. At ff that pulse
  already splits the bitlines by about 5.7 mV, so the split jumps from
  -0.55 mV to about +5.7 mV at zero width, and a threshold inside the jump
  is read at its middle.
- Fix: the search now steps the amplitude of a fixed 150 ps RWL pulse, fed
  through a kit resistor, from 0 V on either row, so the split passes
  through zero with no step at every corner. The same change mends ss,
  where the widest 40 ps read left -0.46 mV at every trial.

Planted fault's build lost to another build's PCells
----------------------------------------------------

- Seen: in a clean-clone CI run the fault ``tg_gate_cd_model`` was not
  judged. Its build stopped in the layout script with
  ``FileNotFoundError`` on ``rfnmos_code.py`` and then ``'NoneType' object
  has no attribute 'cell_index'``, and signoff counts a failed build as no
  catch, so ``signoff/jacora.toml`` ended SIGNOFF FAIL.
- Cause: the kit's PCell library writes each preprocessed module to the
  system's temporary folder under a fixed name and deletes it once loaded.
  The two gate-polarity faults rebuild the GDS in their own copies at the
  same time, and one build deleted the file that the other was reading.
- Fix: the GDS rule runs KLayout with ``TMPDIR`` in the build tree, so every
  copy loads the PCells from its own folder.

SAE pulse that ended slow decisions
-----------------------------------

- Seen: with the amplitude stimulus and Q starting low, splits of up to
  34 mV at ss did not flip Q in the offset bench. From Q low and from Q high
  the thresholds at tt lay at +4.63 and -8.98 mV, a dead band of 13.6 mV
  (17.2 mV at ff).
- Cause: the bench's SAE pulse was 0.8 ns long and fell before a decision
  near the threshold reached the latch. Searching from Q low alone read the
  upper edge of the dead band, so the systematic offset read +5.27 mV at tt
  and +6.90 mV at ff instead of about -2.3 and -2.6 mV.
- Fix: the search reads hold SAE high to the end of the run, as the macro
  does, and search from both prior states of Q.

Load cells on the offset bench's bitlines
-----------------------------------------

- Seen: fourteen load cells in place of the idle extracted cells, half of
  them with RBL and RBLB swapped so that both lines leak alike, moved the
  nominal threshold at tt from -2.28 to +1.66 mV.
- Cause: the swap moves 0.3 fF from RBL to RBLB, and the amplifier's
  kickback turns line imbalance into about 6.5 mV a femtofarad. The load
  cell's capacitors also follow the cap corner while the extracted cell's do
  not, and its leakage is 19 % low at ff.
- Fix: the idle cells stay extracted.

Time step of the offset search
------------------------------

- Seen: a 20 ps maximum step moved one threshold by about 0.45 mV, against
  runs at 5, 10, 50 and 100 ps that agree within 0.15 mV.
- Fix: the offset decks use 50 ps.

read_margin's light SAE estimate
--------------------------------

- Seen: CLK to Q 2.596 ns at ss in read_margin against the pattern's
  3.039 ns.
- Cause: 72 fF stood in for fifteen amplifiers, which carry about 15 fF
  each at idle and more once their tails conduct. SAE's edge grew to about
  1 ns, and SAE to set_b from 0.43 to 0.60 ns.
- Fix: SAE, RDEN and PRE_B carry loads built from the extracted leaves, and
  Q the controller's inputs and an inv_2 (``jacora/lineload.py``). With the
  old control, read_margin then came within 3 % of the pattern at every
  corner. Against fifteen whole extracted amplifiers the loads read CLK to
  Q 1.2 % early at ss, because they leave out the tails and mid nodes that
  fall as the amplifiers fire.

Enable drivers that did not help
--------------------------------

- An inv_4 for RDEN after the nand3_1 made RDEN later (0.775 against
  0.744 ns at ss), because the nand3_1 cannot drive it. A nand2_2 from
  start, with we_b and sae_n joined before it in an and2, brought RWL
  117 ps earlier.
- Two nand3_1 in parallel for RDEN delayed SAE through their doubled load on
  sae_n (CLK to Q 3.014 ns at ss). Not taken.
- SAE straight from the nand2_1 into an inv_16 took 0.776 ns from sae_tap.
  Three inverters of rising size took 0.538 ns.
- A nand2_2 on the replica tap was no faster, because the chain's small
  output inverter then slowed under the larger gate. The tap's gate stays
  minimum size.

Replica tap against the bitline split
-------------------------------------

- Seen: for 120 mV at SAE, sae_tap to SAE needs at least 0.28 ns at ss but
  only 0.03 to 0.17 ns at the other corners, and the split at SAE is now
  476 mV at ss.
- Cause: the inverter chain does not track the read stack's current.
- Fix: not made. The split could buy an earlier tap only at ss, and the
  replica bitline of the 64-word macro replaces the chain's tap.

NAND latch PMOS on set_b
------------------------

- Seen: with the set_b PMOS of the NAND latch at 0.8 um, the ramp bench gave
  1.5 to 3.5 mV of hysteresis over 30 samples at ff, and with heavier latch
  nodes the decisions near the threshold alternated at ss.
- Cause: both StrongARM outputs dip to 0.55 V at ss and 0.65 V at ff before
  they part. The PMOS turns on in that dip, and its gate charge then depends
  on whether latch is high or low.
- Fix: the PMOS is 0.3 um. The drawn amplifier's hysteresis is 1.25 mV at
  sf and 0.24 mV at most elsewhere (sa_systematic, extracted).

Smaller pairs against the held-SAE offset bench
-----------------------------------------------

- Seen: the three pairs at about 65 % of the old area gave 7.14 mV at ff
  on the old offset bench, but 8.78 mV on the bench with SAE held high
  (work copies, schematic, 30 samples), against 8 mV.
- Cause: the old bench's dead band had made every amplifier look better.
  Sigma of 30 samples also moves by about 13 % from one draw of the kit's
  mismatch to another, and the draw changes with the netlist's order. The
  old amplifier gave 5.77 mV in one draw and 8.11 mV in another.
- Fix: the pairs keep about the old gate area (input 3.6, NMOS latch 3.06,
  PMOS latch 1.56 um2 a device) with longer gates in the new drawing. The
  read energy falls through the shorter wiring and the latch instead.

Mid node crossing beside the latch pair's pads
----------------------------------------------

- Seen: sa_systematic at tt on the first clean drawing gave 1.76 mV.
- Cause: mid_set's crossing track sat next to the NMOS latch pair's set_b
  and reset_b pads, and mid_reset's next to the input pads, so mid_set was
  0.25 fF heavier. The mid nodes move the offset about 7 mV a femtofarad
  and set_b about 23 mV.
- Fix: in each input row the drains' taps take the lower track and the mid
  crossing the middle one, so both crossings have the same neighbours.

Drawn amplifier unresolved at ss
--------------------------------

- Seen: with SAE high for 1.5 ns, sa_systematic at ss gave no figure, as Q
  was 0.791 V at the sample. SAE to Q was 1.36 ns against 0.87 ns on the
  schematic.
- Cause: set_b carried 14.6 fF, 7.8 fF of it to reset_b, from long Metal3
  buses 0.25 to 0.31 um apart. Thick Metal3 couples about 0.23 fF a micron
  at minimum space.
- Fix: the SAE buses moved to the column edges and the set_b and reset_b
  buses apart, which took set_b to 10.4 fF. The bench's SAE stays high for
  2.5 ns, and its low phase of 1.5 ns still resets the amplifier.

Strap via at the column edge
----------------------------

- Seen: DRC of the core gave seven M1.b errors between mirrored columns.
- Cause: the VSS strap's via pad started 0.06 um in from the slice edge.
- Fix: the pad runs to the edge and merges with its mirror.

Substrate ties beside the mirrored slice
----------------------------------------

- Seen: with the longer input and latch gates, DRC of the core gave Act.b
  and then pSD.b at all fifteen column boundaries, at the amplifier's VSS
  rail.
- Cause: the tail row moved, and the substrate tie beside it came to 0.1 um
  from the slice edge, 0.2 um from its mirror's Activ, and its pSD to
  0.01 um.
- Fix: a tie keeps 0.11 um from the edge, and its pSD runs to the edge and
  merges with the mirror's.

Planted early SAE tap no longer failing
---------------------------------------

- Seen: in the clean-clone CI run of the rebuilt read path, the fault
  ``sae_tap_early`` (SAE tapped after the replica chain's second stage in
  place of its fourth) left a split at SAE of 73.7 mV at worst, over the
  72 mV row, so signoff found no catch and ended SIGNOFF FAIL.
- Cause: the resized enables bring RWL 0.27 ns earlier at ss, and the
  split at SAE grew from 200.9 to 437.5 mV, so two stages of the chain are
  no longer needed for the row.
- Fix: the planted slip is now the SAE gate taking start, the chain's
  input, in place of its tap. It leaves 0.05 to 58.1 mV at the five
  corners (read_margin on a patched copy).
