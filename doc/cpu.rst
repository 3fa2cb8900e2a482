Simulation time
===============

CI runs every bench of every configuration on one thread each, so its cost
is the sum of the runs' CPU time. A later machine may have 2 cores, where
CI must finish within 120 minutes, so we budget the runs in CPU-minutes.
The README gives the CPU table of the whole of CI. This note records the
solver and bench changes that we tried on the long runs, with their figures
and ngspice's own counts (``rusage all``), which do not move with the load
on the machine.

Every run below is a work copy of a product deck, run with
``signoff sim`` on the drawn leaves extracted, eight runs at once on the
8-core machine. A copy differs from its deck only in its ``.options`` line,
its stop time and the ``rusage all`` at the end of its control section.
Elapsed times are on that shared machine and only roughly comparable.

Pattern: gear against the trapezoidal method
--------------------------------------------

The pattern runs 68 cycles with the controller in front, at reltol 1e-3,
KLU and a 1 ns maximum step. Device evaluation is most of its time, so its
cost goes with devices times Newton iterations. Both methods gave 0 bit
errors at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access, gear (ns)
     - Read access, trapezoidal (ns)
     - Difference
     - Iterations, gear / trapezoidal
     - Accepted / rejected points, gear
     - Accepted / rejected points, trapezoidal
     - Elapsed, gear / trapezoidal (s)
   * - tt
     - 1.9947
     - 1.9956
     - +0.05 %
     - 57307 / 43089
     - 9747 / 2057
     - 7050 / 687
     - 2124 / 1608
   * - ss
     - 3.0393
     - 3.0495
     - +0.34 %
     - 57849 / 48403
     - 9313 / 2000
     - 6776 / 897
     - 2141 / 1771
   * - ff
     - 1.5449
     - 1.4896
     - -3.58 %
     - 55807 / 43296
     - 9736 / 1949
     - 7402 / 991
     - 2089 / 1593
   * - sf
     - 2.5453
     - 2.4979
     - -1.86 %
     - 56279 / 44658
     - 9166 / 2182
     - 6805 / 1033
     - 1984 / 1758
   * - fs
     - 1.5342
     - 1.6166
     - +5.37 %
     - 58323 / 44704
     - 10185 / 2130
     - 7477 / 1003
     - 2012 / 1599

The trapezoidal method needs 17 to 25 % fewer iterations, but its read
access misses the 1 % at ff, sf and fs, so the pattern keeps gear.

To see which method is right we ran the first 420 ns (reads of cycles 16
to 19) at ff with reltol 1e-4, once with each method, and wrote the raw
time points beside the deck's 0.1 ns linearized output. The two reference
runs agree within 0.15 % on every read. Against them, with the largest
access of each cycle in ns:

.. list-table::
   :header-rows: 1

   * - Cycle
     - Reference, reltol 1e-4
     - Gear, raw points
     - Gear, linearized
     - Trapezoidal, raw points
     - Trapezoidal, linearized
   * - 16
     - 1.5543
     - 1.5744
     - 1.5419
     - 1.5580
     - 1.5290
   * - 17
     - 1.4777
     - 1.4943
     - 1.4684
     - 1.4170
     - 1.3879
   * - 18
     - 1.5492
     - 1.5650
     - 1.5340
     - 1.5127
     - 1.4829
   * - 19
     - 1.4777
     - 1.4945
     - 1.4687
     - 1.4242
     - 1.3940

Gear at reltol 1e-3 is within 1.3 % of the reference on the raw points. The
trapezoidal method is up to 4.1 % early: it steps across Q's falling edge
in a few large steps (34 points in the 3 ns after CLK in cycle 17, against
47 for gear and 132 for the reference), so Q's 50 % crossing is read from a
straight line between points far apart. Q15 falls from 90 % to 10 % in
70 ps in the reference and over 240 ps in the trapezoidal run. The 0.1 ns
linearization moves both methods by about 2 % more, the same way.

We tried three settings of the trapezoidal method on the same 420 ns at ff:

.. list-table::
   :header-rows: 1

   * - Setting
     - Steps a cycle
     - Iterations
     - Largest error against the reference, raw points
   * - gear, the deck's setting
     - 146.3
     - 17605
     - +1.3 %
   * - trapezoidal, trtol 7 (ngspice's default)
     - 110.3
     - 13621
     - -4.1 %
   * - trapezoidal, trtol 4
     - 133.3
     - 15929
     - +2.7 %
   * - trapezoidal, trtol 2
     - 176.8
     - 20605
     - +1.8 %
   * - trapezoidal, xmu 0.4
     - 106.4
     - 14372
     - -11.6 % against gear, both linearized

A trapezoidal setting that resolves the Q edges costs as many iterations as
gear, so it gives nothing.

Pattern: the abort at ss, 1.08 V and 105 C
------------------------------------------

Gear at reltol 1e-3 stopped at 422.6 ns with "timestep too small" on the
node ``test`` (``doc/failures.rst``). On the same deck cut at 440 ns:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result at ss, 1.08 V, 105 C
     - Iterations to 420 ns at ff
     - Read access, cycles 16 to 19 at ff
   * - gear, vntol 1 uV (the deck before)
     - stops at 422.6 ns
     - 17605
     - 1.5419, 1.4684, 1.5340, 1.4687 ns
   * - gear, abstol 100 pA
     - stops at 422.6 ns, on the node ``xbist.n102``
     - 17580
     - the same to the last digit
   * - gear, Sparse 1.3 in place of KLU
     - stops at 422.6 ns
     - not run
     - not run
   * - gear, vntol 10 uV
     - passes 440 ns
     - 17246
     - the same to the last digit

The pattern now runs with vntol at 10 uV. ``make pattern-crossings`` ran it
to the end at that crossing (``doc/crossings.rst``).

Other long transients
---------------------

The power deck at tt (reltol 1e-3, 0.2 ns maximum step) with each method:

.. list-table::
   :header-rows: 1

   * - Supply current (uA)
     - Gear
     - Trapezoidal
     - Difference
   * - Total
     - 197.08
     - 197.65
     - +0.29 %
   * - Sense amplifiers
     - 83.861
     - 82.566
     - -1.54 %
   * - Control
     - 45.584
     - 45.576
     - -0.02 %
   * - Write drivers
     - 24.706
     - 26.057
     - +5.47 %
   * - Array
     - 18.491
     - 18.041
     - -2.43 %
   * - Precharge
     - 14.405
     - 15.256
     - +5.91 %
   * - Decoder and row drivers
     - 10.029
     - 10.151
     - +1.22 %

The total holds, but four blocks of the breakdown that the README prints
move by more than 1 %, so the power deck keeps gear. It took 8368 iterations
with gear and 7337 with the trapezoidal method (559 and 513 s).

KLU, which the pattern already uses, gave the power deck every figure to
the last digit in the same 8368 iterations, in 478 s against 559 s, so the
power deck now solves with KLU. KLU with a 1 ns maximum step, as in the
pattern, took 6915 iterations but moved the sense amplifiers' share by
-2.2 % (81.99 against 83.86 uA), so the step stays at 0.2 ns. On
read_margin KLU saved 3 % of the time with the same figures, and we left
that deck as it was.

read_margin at ff, with the configuration's reltol of 1e-4 and its own
50 ps step, gave the same CLK to Q (1.359 ns) with both methods, but the
rise of the low node after a write was 6.874 mV with gear and 7.756 mV with
the trapezoidal method (+12.8 %), and write_complete_ns moved by 0.5 %. It
keeps gear, and a run takes about a minute. The other transients (core
read, array read, the leaf benches and sa_systematic) step at 5 to 40 ps,
set by their print step, so the method cannot shorten them.

sa_offset
---------

The offset bench read each sample 13 times: two wide reads for the read
energy and the SAE to Q delay, two widest search reads to check that each
row decides its own way, and nine bisection reads on the RWL width from
-40 to +40 ps. Now:

- The two wide reads, which mismatch does not bear on, moved to a bench of
  their own, ``sa_read``, which runs once a corner at tt and ff with no
  mismatch. It also bisects the threshold with no mismatch, which is the
  systematic offset of the real bitlines.
- The widest reads are made only where the bisection closes on an end of
  the range, and must then decide their own way as before. The bisection
  reads are the same, so every sample's offset is the same to the last
  digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - Reads a sample
     - 13
     - 9 (7 where a read is metastable)
   * - Offset sigma at tt, 30 samples (mV)
     - 5.42
     - 5.418
   * - Offset sigma at ff, 30 samples (mV)
     - 5.99
     - 5.995

A search from a bracket around the nominal threshold would save about two
reads more. We did not take it, because the bench can't know its corner
and the nominal threshold sits at 24.6 ps of RWL width at tt and 1.2 ps at
ff (``sa_read``), so one bracket cannot serve both. At ff the split also
jumps from -0.55 to about +5.7 mV between a width of zero and the smallest
pulse, and the five samples whose threshold falls in that jump are read
with a step of 2.8 to 5.6 mV (``doc/failures.rst``).

``sa_read`` with no mismatch: read energy 267.4 fJ at tt and 349.4 fJ at
ff, SAE to Q 0.878 ns rising and 0.775 ns falling at tt, and a systematic
offset of +5.27 mV at tt and +6.90 mV at ff, against sample means of
+7.9 and +9.5 mV.

The CI run
----------

A clean clone of this landing ran ``.ci/run`` on 8 cores in 40.3 minutes
and 229.2 CPU-minutes, against about 250 before and a budget of 200, so
the budget is missed. A second run of the same sources took 44.1 minutes
and 252.3 CPU-minutes with the same figures, so one run's CPU time moves by
about 10 % with the load on the machine. The README gives each configuration's share. With
vntol at 10 uV and KLU on the power deck, every figure of the pattern and
the power deck is the one of the run before, to the digits printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - Read access, tt / ss / ff / sf / fs (ns)
     - 1.995 / 3.039 / 1.545 / 2.545 / 1.534
     - 1.99475 / 3.03978 / 1.54486 / 2.54566 / 1.53414
   * - Bit errors, every corner
     - 0
     - 0
   * - Supply current at tt (uA)
     - 197.1
     - 197.076
   * - Offset sigma, tt / ff (mV)
     - 5.42 / 5.99
     - 5.418 / 5.995

The pattern is 143 of the 229 CPU-minutes, and device evaluation is most of
its time, so what is left is the pattern's devices. The extracted sense
amplifiers are 992 of its 4772 transistors.

The rebuilt read path
---------------------

The lighter amplifier was meant to take CI to 180 CPU-minutes. It did not
lighten the pattern. The drawn amplifier extracts to 59 devices against 62
before, because its matched pairs keep four fingers each and their end
dummies, so the 16 amplifiers are 944 of the pattern's transistors against
992, and the pattern took 142.9 CPU-minutes against 143.0 (both CI runs, by
run folder). Fewer fingers would have cut about 20 devices an amplifier, 7 %
of the pattern, which still leaves CI well above 180.

.. list-table::
   :header-rows: 1

   * - Run (CI, by run folder)
     - Before (min)
     - Rebuilt read path (min)
   * - pattern, 5 corners
     - 143.0
     - 142.9
   * - sa_offset, 60 samples
     - 20.7
     - 12.7
   * - sa_systematic and its fault, 10 runs
     - 5.5
     - 4.7 (sa_systematic), 9.1 for the whole configuration
   * - Whole of CI, CPU
     - 229.2 and 252.3
     - 217.5

sa_offset is cheaper because each read is shorter (589 iterations and 177
time points against 805 and 264 at tt) and changes its sources with
``alter``, though a sample now takes 9 to 16 reads from both states of Q
against 9. sa_systematic costs more, with 0.5 mV steps over twice the
decisions, so that its hysteresis row has the resolution for 2 mV.
