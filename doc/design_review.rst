Design review
=============

The plan was reviewed before design work by reading and arithmetic alone.
Each finding below was met by a change to the plan, and each names the bench,
test or part that covers it, and every such part is now built. Findings 13
to 21 come from a second review, of the first landing with its waveforms and
runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write that flips the cell. When CD_END reconnects the capacitor it
       still holds the old data, and charge sharing throws q and nq back.
     - serious
     - The write is a rewrite: after CD_END the write drivers rewrite the
       cell with the capacitor attached, while WWL is still high. The row
       driver closes the gates through weak devices to limit the surge.
     - ``read_margin`` (row ``write_complete``, both polarities, every
       corner), and the cell checks of ``pattern`` after every write.
   * - 2
     - ss at 1.08 V and -40 C. Neither gate device is above threshold near
       mid-rail, so one gate resistance a corner misses the critical charge
       by about 20 %.
     - serious
     - The model takes the gate conductance against node voltage from a DC
       sweep at each corner, with the far node's pull-up.
     - ``model`` at every corner (row ``model_agreement``), whose block
       simulations sweep each gate's current against node and plate voltage
       (``doc/model.rst``).
   * - 3
     - ss. Regeneration near the trip point takes nanoseconds, so a flip
       judged 2 ns after the pulse overstates the critical charge.
     - serious
     - The flip is decided from the settled state 50 ns after the pulse, and
       the state must be resolved to 0.8 VDD.
     - ``qcrit`` at every corner; ``tests/test_flip.py`` on a slowly
       regenerating waveform.
   * - 4
     - The slowest read and the lowest ratio fall at no locked corner.
     - serious
     - sf is 1.08 V and 105 C with wcs passives, fs is 1.32 V and -40 C
       with bcs passives.
     - Every row run at every corner, and the crossings outside CI
       (``doc/crossings.rst``).
   * - 5
     - The pattern. Load cells without a read stack leave 15 sense amplifiers
       floating, a read that does not toggle gives no edge to time, and the
       first read starts from a metastable SR latch.
     - serious
     - The load cell keeps one read stack with its gate tied high. The SR
       latches start from ``.ic``. Bits are sampled 0.5 ns before the next
       edge, access is timed only on toggling reads, and a last write and
       read of word 15 makes every checked bit toggle both ways.
     - ``pattern`` at every corner; ``tests/test_pattern.py``.
   * - 6
     - CPU time of the whole sign-off.
     - moderate
     - The pattern is held to about 2500 devices with a set maximum step,
       and records its steps a cycle.
     - The CPU time of each bench at tt in the README; the time of the whole
       of CI on 8 cores.
   * - 7
     - ff at 105 C. Leakage grows 25 to 45 times from tt.
     - moderate
     - 50 nA target at tt; idle periphery paths use small or stacked devices.
     - ``leakage`` at tt and ff.
   * - 8
     - The kit's fast corner. A controller launching on the rising edge
       breaks the macro's 0.5 ns hold.
     - moderate
     - The controller launches the macro-side pins on the falling edge and
       the flow constrains them.
     - ``flow`` (hold slack rows at the kit's slow and fast corners with
       the macro pins' 1 ns and 0.5 ns output delays), ``bist`` (its model
       delivers Q after the edge and holds it) and ``pattern`` at every
       corner with the synthesised controller in front of the macro.
   * - 9
     - Power and leakage of the full array. Cells that start at their
       symmetric point draw milliamperes.
     - moderate
     - Every cell starts from ``.ic`` with q, nq, qc and nqc consistent, and
       the window opens after settling. The pattern and power transients start
       with ``uic``, because the operating point of the whole macro took 10
       minutes at ss, so the capacitors start uncharged and the cells settle
       from their ``.ic`` in the first 10 ns. The leakage deck starts the
       same way and settles for 50 us (finding 15).
     - ``power`` and ``leakage``, which also print ``unresolved_cells``.
   * - 10
     - A write, or EN low with the clock running. The sense amplifier fires
       on equal bitlines and Q changes between reads.
     - moderate
     - The replica chain starts only in an enabled cycle, and SAE is gated
       with the read enable.
     - ``pattern`` counts a Q that moves in a write or in its cycle with EN
       low as an error.
   * - 11
     - Any corner. A ratio from two 1 % brackets can round up past the
       limit, and a bracket that never flips returns its bound.
     - moderate
     - The ratio is the largest hardened charge that holds over the smallest
       open-gate charge that flips. Both bracket ends are simulated, and the
       bench fails when either is wrong.
     - ``tests/test_qcrit.py`` with a known threshold, a bad and a swapped
       bracket.
   * - 12
     - The user's pins pass through the March C- controller while timing is
       given only at the macro. A registered mux output lets a legal late
       address change write the old word. A combinational path adds its
       delay to the macro's own 1 ns setup.
     - serious
     - The controller registers only its test-mode signals and passes the
       functional pins through its mux combinationally. Setup and hold are
       given at the controller's user pins, the flow constrains those
       paths, and the pattern deck with the controller drives its pins at
       those limits.
     - ``flow`` (the user-pin to macro-pin paths at both Liberty corners),
       ``pattern`` at every corner with the synthesised controller, whose
       user pins change exactly 1.5 ns before and 0.5 ns after each edge
       (``tests/test_sequence.py``).
   * - 13
     - End of a write, every corner. The input latches opened with CLK low
       and passed the next cycle's data to the write drivers while WWL was
       still high, and WDEN fell with CLK, so WBLB returned high under a
       conducting access device. At ss the low node rose 80 mV and qc
       overshot to 1.13 V.
     - serious
     - WDEN falls after a replica WWL, and the address and data latches
       stay closed until WDEN has fallen, so WWL falls first and WDEN after
       it while the latches still hold.
     - ``read_margin`` (row ``write_end_rise``, every corner), with WE and D
       changing at the hold limit; ``pattern``, whose pins change at the
       hold limit (``tests/test_sequence.py``).
   * - 14
     - The drawn cell. The MIM's plates load qc and nqc differently, so a
       strike on nq of a stored one differs from the strike on q.
     - moderate
     - Both polarities are bisected, and the worse one is the cell's figure.
     - ``qcrit_nq`` and its row ``qcrit_ratio_nq`` at every corner; the
       crossings (``doc/crossings.rst``).
   * - 15
     - The leakage deck's operating point took 10.5 minutes at tt.
     - moderate
     - The deck starts with ``uic`` from the cells' ``.ic`` and runs 100 us,
       with the window from 50 to 90 us, after the idle stacks have settled.
       It reads 45.30 nA at tt, as the operating point did.
     - The CPU table in the README.
   * - 16
     - ff at 105 C. Standby leakage is 4.71 uA against the 2 uA stretch row.
     - serious (stretch row)
     - Lengthened the idle row-driver pull-ups; two further levers were
       measured and are recorded in ``doc/leakage.rst``.
     - ``leakage`` prints the current of each block (``standby_*_na``); the
       three attempts are in ``doc/leakage.rst``. The row stays unmet.
   * - 17
     - Read access at ss, 2.84 ns against the 3 ns stretch row, because the
       StrongARM's tail was weakened for its offset.
     - moderate (stretch row)
     - A StrongARM with a 1.2u/0.5u tail, larger latch devices, an
       equalizer between its outputs and a faster SR latch and buffer. A
       double-tail latch was faster still, but its offset reached 14.8 mV at
       ff (``doc/failures.rst``).
     - ``read_margin`` (figure ``clk_to_q_ns``, every corner),
       ``sa_offset_sigma`` at tt and at the hot crossings
       (``doc/crossings.rst``), ``read_access_fast`` in ``pattern``.
   * - 18
     - The first read after standby, if the read bitlines float.
     - serious (if that lever is used)
     - The read bitlines stay precharged in standby, so no read starts from
       sagged bitlines. The floating-bitline lever was only measured on a
       copy (``doc/leakage.rst``).
     - None needed while the bitlines stay precharged.
   * - 19
     - The gate-polarity fault once the bitcell has its layout key. A patch
       to the schematic no longer moves any figure.
     - serious
     - The slip is planted in the layout script, and the fault rebuilds the
       GDS.
     - Fault ``tg_gate_cd`` on the extracted cell, caught by
       ``qcrit_ratio`` (0.98 at fs). It fails four of the five corners. At
       sf the fast PMOS alone still carries q to the capacitor and the
       ratio stays at 1.74.
   * - 20
     - The lone bitcell in its own configuration, with ties only in a tie
       column, fails LU.b and leaves its N-well on no net.
     - serious
     - Every cell holds a substrate tie and an N-well tie on the rail edges
       that its mirrored neighbours share.
     - DRC and LVS of ``signoff/bitcell.toml`` and ``signoff/array.toml``;
       ``tests/test_drawn_rules.py`` (LU.b with our own script).
   * - 21
     - The skipped-read logic fault against a bench of single-cell faults.
     - serious
     - The controller's bench checks the operation sequence and count
       against the model.
     - ``bist`` checks every operation against March C- from the reference
       (160 in all), and the fault ``march_skip_read`` fails
       ``logic_bench_failures``.

Drawn periphery and core
------------------------

Findings 22 to 28 come from a third review, of the landing with the drawn
array, the model and the controller, with the read_margin waveforms at tt
and a copy of the power deck with one supply a block. This stage builds the
drawn periphery and the core, so findings 27 and 28 are covered only for the
16-word macro. Figures are from the CI run of this landing unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Supply current at tt, 191.8 uA against 200 uA, with the sense
       amplifiers at 71.4 uA.
     - serious
     - A goal of 150 uA with the three levers of the plan, each recorded in
       ``doc/power.rst``. The goal is missed: 197.1 uA on the drawn
       periphery after the third attempt.
     - ``power`` at tt prints the total (row ``supply_current``) and
       ``supply_current_{block}_ua`` for every block. The README gives the
       breakdown.
   * - 23
     - The offset bench drove the amplifier through resistors into 30 fF,
       not from a read stack on the bitline, and the StrongARM's kickback
       pulls the high bitline down during every read.
     - moderate
     - ``sa_offset`` reads two extracted cells' stacks on extracted
       bitlines with the drawn precharge, by bisection on the RWL width,
       on the drawn amplifier. A metastable search read is taken as the
       threshold.
     - Row ``sa_offset_sigma`` at tt and ff, 30 samples. ``read_margin``
       prints ``high_bitline_min_v``, the high bitline's lowest level after
       SAE, given in the README at ss and ff.
   * - 24
     - The bitcell schematic gave R_TG x C_M near 50 ps at ss beside TN1.
     - moderate
     - The comment gives what the model's block simulations of the drawn
       cell measured, 349 ps at tt and 9.3 ns at ss.
     - The bitcell schematic.
   * - 25
     - CI took 38 to 42 minutes, three quarters of it in the pattern at
       about 190 time steps a cycle.
     - moderate
     - The pattern runs with KLU and a 1 ns maximum step. At tt on the
       schematic sense amplifier this gave 142.8 time steps a cycle against
       193.9, and read access 1.6319 against 1.6345 ns (0.16 %). The
       drawn blocks' configurations run beside the macro's on two cores.
       With the drawn leaves extracted the pattern is back at about 31
       minutes a corner, so CI stays over its aim.
     - The README's CPU table and CI time.
   * - 26
     - Ending RWL by dropping RDEN also ended SAE before the StrongARM had
       resolved.
     - serious
     - RDEN, which only the row drivers use, is an inv_2 after a nand3_1 of
       the access phase, WE_B and SAE_N, so RWL ends once SAE has fired.
       SAE is gated with the read phase and holds until CLK falls, and
       PRE_B stays on the read phase. Since the read path's rebuild RDEN
       is an inv_4 after a nand2_2 of the access phase and an and2 of WE_B
       and SAE_N.
     - ``pattern`` (read access and bit errors) and ``read_margin`` (split
       and CLK to Q) at every corner, and ``core_read`` on the extracted
       core.
   * - 27
     - 150 uA is out of reach of the easy levers.
     - serious
     - 150 uA is a goal with recorded attempts, and 200 uA stays the row.
       The 64-word macro's supply row belongs to a later stage.
     - ``power`` and ``doc/power.rst``.
   * - 28
     - CI time after the drawn leaves and the core.
     - serious
     - Each drawn leaf has a short bench of its own, the core one read, and
       the sense amplifier's systematic offset one sweep. These take about
       14 minutes on 2 cores beside the macro's configuration. The pattern
       still takes 30 to 32 minutes a corner, over the 20-minute aim, and
       CI 45.4 minutes. Splitting the pattern into two decks is the lever
       left. The 64-word configuration belongs to a later stage.
     - The README's CPU table.

Read path and CI budget
-----------------------

Findings 31 to 38 come from a fourth review, of the landing with the drawn
periphery and the core, with the read at ss as waveforms and ten cycles of
the pattern at tt timed with ngspice's own counts. Findings 35 and 37 are
about CI's time, and findings 31 to 34, 36 and 38 about the read path, which
was rebuilt after them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Read access at ss, 3.039 ns against the 3 ns stretch row, 0.87 ns of
       it from set_b through the low-trip inverters, the NOR latch and the
       buffer to Q.
     - serious
     - A NAND SR latch beside the StrongARM's outputs and one inverter to
       Q, and the read enables resized. Read access at ss is 2.374 ns.
       SAE to Q at ss with a 50 mV input is 1.350 ns against the 0.8 ns
       goal, which is missed.
     - ``read_access_fast`` at every corner in the pattern; SAE to Q at ss
       printed by ``sa_systematic``.
   * - 32
     - Supply current at tt, 197.1 uA against 200 uA. The drawn amplifier
       spent about 265 fJ a read, with about 21 fF on set_b and reset_b.
     - serious
     - The latch beside the outputs (set_b and reset_b 10.6 and 10.7 fF,
       46.0 fF of wiring in all against 86.9 fF). The read energy is
       185.2 fJ at tt against the 150 fJ goal, and the supply current
       177.3 uA against the 160 uA goal. The pairs kept their gate area,
       because 65 % of it gave 8.78 mV of offset sigma at ff on the bench
       that holds SAE high.
     - The power bench's breakdown; ``sa_read``'s energy.
   * - 33
     - CLK to RWL at ss, 1.04 ns, and sae_tap to SAE 0.49 ns into a light
       estimate.
     - moderate
     - start from clk_b in one nor2_2, RDEN through a nand2_2 and an
       inv_4, SAE through three inverters of rising size into two inv_16.
       CLK to RWL at ss is 0.766 ns. The split at SAE is 437.5 mV at ss,
       so the 120 mV budget does not bind.
     - read_margin at every corner, which prints ``clk_to_rwl_ns`` and
       ``sae_tap_to_sae_ns``; the pattern at every corner.
   * - 34
     - read_margin's CLK to Q at ss, 2.596 ns against the pattern's
       3.039 ns, from estimated SAE and Q loads.
     - moderate
     - SAE, RDEN and PRE_B carry the other leaves from their extracted
       netlists and Q the controller's inputs and an inv_2
       (``jacora/lineload.py``). CLK to Q at ss is 2.319 ns in
       read_margin against 2.374 ns in the pattern.
     - read_margin and the pattern at ss in the CI run.
   * - 36
     - A NAND latch with set_b on the NMOS next to its output would load
       set_b by its state, about 8 mV of hysteresis.
     - serious
     - set_b and reset_b on the VSS-side NMOS of each NAND's stack, and the
       set_b PMOS 0.3 um wide, since it turns on in the common-mode dip.
       The hysteresis is 1.25 mV at sf and 0.24 mV at most elsewhere.
     - The row ``sa_hysteresis`` (at most 2 mV at every corner);
       ``sa_offset`` from both states of Q, with each sample's hysteresis
       printed.
   * - 35
     - CI on a 2-core machine. CI took about 250 CPU-minutes, and
       ``.ci/run`` gave ``signoff/jacora.toml`` one core on 3 cores or
       fewer, so CI could not finish within 120 minutes there.
     - serious
     - ``.ci/run`` gives the macro's configuration every core on 3 cores
       or fewer and runs the others after it. The pattern and the power
       deck were run with the trapezoidal method beside gear at every
       corner. It took 17 to 25 % fewer iterations on the pattern, but its
       read access moved by -3.6 % at ff, -1.9 % at sf and +5.4 % at fs, so
       every deck keeps gear. The power deck solves with KLU (same figures,
       14 % less time), and sa_offset reads a sample 9 times instead of 13
       with the same offsets. CI took 229.2 and 252.3 CPU-minutes in two
       runs, over the 200 budget, and 217.5 after the read path's rebuild,
       over its 180.
     - The README's CPU table, summed from the CI run's own log;
       ``doc/cpu.rst`` with both methods' figures and iteration counts side
       by side; the row ``ci_cpu_budget`` in ``signoff/pending``.
   * - 37
     - The first CI budget of 150 CPU-minutes. The named levers reach about
       205.
     - serious
     - A budget of 200, then 180 with a lighter amplifier, with sa_offset's
       search shortened. Without the trapezoidal method the levers reach
       229.2 to 252.3.
     - The README's CPU table; ``doc/cpu.rst``.
   * - 38
     - The amplifier's first goals of 100 fJ, 150 uA and 0.6 ns.
     - moderate
     - Goals of 150 fJ, 160 uA and 0.8 ns, printed and recorded. All three
       are missed: 185.2 fJ (``sa_read``, tt), 177.3 uA (``power``, tt)
       and 1.350 ns (``sa_systematic``, ss). The amplifier is 17.69 um tall,
       within its 18 um goal.
     - The README's goals with their figures; ``doc/sense_amp.rst``.
