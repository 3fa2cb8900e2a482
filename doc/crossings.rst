Crossings of the ranges
=======================

The five locked corners pair slow with cold and fast with hot at the supply
that hurts each row most. The specification's ranges also allow the other
crossings, so we ran each block's shortest bench once at four of them,
outside CI. The corners are in ``crossings/jacora_crossings.toml``, which
includes ``signoff/jacora.toml`` and so judges every row of it there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs
   * - ss_high
     - ss
     - 1.32 V
     - -40 C
     - wcs

``make crossings`` runs qcrit and qcrit_nq (both strike polarities), snm,
read_margin and sa_offset (30 mismatch samples) at each crossing with
``signoff sim crossings/jacora_crossings.toml BENCH --corner CROSSING``, and
leaves the logs in ``build/crossings/``.

Results
-------

Every bitcell figure is on the extracted cell. The sense amplifier, the
column and the control are schematics. qcrit, qcrit_nq and snm come from
``make crossings`` with the drawn cell. read_margin and sa_offset come from
the same commands rerun after the StrongARM replaced the double-tail latch
(``--samples 0`` for read_margin, ``--samples 30 -j 2`` for sa_offset).

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ff_low
     - ss_bcs
     - ff_wcs
     - ss_high
   * - qcrit_ratio, strike on q
     - at least 1.3
     - 1.975
     - 1.691
     - 2.191
     - 1.847
   * - qcrit_ratio, strike on nq
     - at least 1.3
     - 1.988
     - 1.691
     - 2.200
     - 1.856
   * - Hold SNM (mV)
     - at least 140
     - 397.3
     - 487.2
     - 461.5
     - 567.9
   * - Read split at SAE (mV)
     - at least 72
     - 362.9
     - 169.0
     - 411.2
     - 236.8
   * - Write slack before WWL falls (ns)
     - at least 0
     - 6.36
     - 5.49
     - 6.89
     - 6.69
   * - Rise of the low node after a write (mV)
     - at most 70
     - 4.8
     - 3.5
     - 5.2
     - 4.0
   * - Wrong reads
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CLK to Q, one column (ns)
     - 
     - 1.59
     - 2.09
     - 1.22
     - 1.32
   * - Sense amplifier offset sigma, 30 samples (mV)
     - at most 8
     - 5.88
     - 4.55
     - 7.01
     - 5.16

Every row is met at every crossing. The lowest critical charge ratio, 1.691
at ss_bcs, is below the 1.70 of the fs corner, because the bcs capacitor is
the smallest and the cold, slow gates conduct least around mid-rail.

Failures met at the crossings
-----------------------------

- With the double-tail latch the sense amplifier's offset sigma was
  10.43 mV at ff_low and 14.81 mV at ff_wcs (4.96 mV at ss_bcs, 5.33 mV at
  ss_high), against the 8 mV budget. We went back to a StrongARM with a
  stronger tail, larger latch devices and an equalizer
  (``doc/failures.rst``), and reran read_margin and sa_offset at every
  crossing with the figures above.
- Before the cell was drawn, the same benches on the schematic cell met
  every row at every crossing. Its lowest ratio was 2.37 at ss_bcs with the
  3.6 um capacitor of that schematic.

The power and leakage benches were not run at the crossings, because the
supply and leakage rows are given at tt and ff alone.

Pattern at the crossings
------------------------

``make -j5 pattern-crossings`` runs the whole pattern (68 cycles, the
controller in front, every drawn leaf extracted) once at each crossing
above and at one more, ss_hot: slow process at 1.08 V and 105 C with wcs
passives, where the pattern had stopped with "timestep too small"
(``doc/failures.rst``). It takes about 35 minutes a crossing on one core and
leaves its logs in ``build/crossings/``. We ran it once before the read
path's rebuild, with the deck's vntol of 10 uV, and once after it, with the
NAND-latch amplifier and the resized read enables. The short benches above
were not run at ss_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_hot
     - ff_low
     - ss_bcs
     - ff_wcs
     - ss_high
   * - Bit errors, both runs
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access before the rebuild (ns)
     - at most 6 (stretch 3)
     - 3.294
     - 2.133
     - 3.024
     - 1.551
     - 1.800
   * - Read access after the rebuild (ns)
     - at most 6 (stretch 3)
     - 2.557
     - 1.671
     - 2.369
     - 1.226
     - 1.411
   * - Time steps a cycle after the rebuild
     -
     - 134.5
     - 134.8
     - 137.7
     - 142.4
     - 149.4

Every binding row holds at every crossing. After the rebuild the 3 ns
stretch row holds at every crossing too, and the read path's goal of
2.5 ns holds everywhere but ss_hot (2.557 ns), where the read is 0.18 ns
slower than at the ss corner, which is cold (2.374 ns).
