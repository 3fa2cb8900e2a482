# Jacora

Jacora is a soft-error-hardened 16-word by 16-bit configuration SRAM macro on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, -40 to 105 C). It holds the setpoints and thresholds of a PMIC, where one upset bit moves a rail. Every bit is a 14T cell whose latch reaches a cap_cmim between qc and nqc through two transmission gates. A strike on a storage node must also charge the capacitor before the cell flips, so the cell's critical charge is well above that of the same latch with its gates held open.

The gates conduct in standby and open for a write. The write drivers flip the latch with the capacitor cut off, the replica chain then reconnects the capacitor while WWL is still high, and the drivers rewrite the cell with the capacitor attached. Reads use a separate two-transistor stack on each storage node and a double-tail latch sense amplifier per column, so a read never disturbs the latch. A write ends with WWL first, then the write drivers let go, and only then do the address and data latches pass the next cycle's inputs.

This is a first cut at transistor level. The leaf cells are schematics, the array and periphery are SPICE, and nothing is drawn yet.

## Block diagram

```
 CLK EN WE A[3:0] D[15:0]
   |   |  |   |      |
   v   v  v   v      v
 +---------------------------------+
 | jacora_control                  |
 | input latches, phase logic,     |---- SAE, CD_END ----+
 | jacora_replica_chain            |                     |
 +--+---------------+--------------+                     |
    | row enables   | PRE_B, WDEN                        |
    v               v                                    v
 +------------+  +---------------------------------------------+
 | jacora_    |  | jacora_array: 16 x 16 jacora_bitcell         |
 | decoder    |->| WWL RWL CD CDB per row                       |
 | 16 x       |  | WBL WBLB RBL RBLB per column                 |
 | row_driver |  +---------------------------------------------+
 +------------+     | jacora_column x 16: jacora_write_driver,
                    | jacora_precharge, jacora_sense_amp --> Q[15:0]
```

The March C- controller (jacora_bist) that sits in front of jacora_control in test mode is not built yet.

## Results

Every figure below is from a schematic run on this machine (ngspice 45, the kit's PSP models): `signoff sim signoff/jacora.toml BENCH` while designing, and the same benches in `signoff run signoff/jacora.toml` in CI, which gave the same values. Nothing is extracted yet, so rows that the specification gives on the extracted cell, word or column are met only on the schematic, and the model does not exist yet.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| Critical charge ratio | at least 1.3 | 2.22 (tt 2.64, range 2.22 to 3.81) | fs | qcrit, all corners, schematic |
| Critical charge, gates conducting / held open | | 33.3 fC / 12.6 fC | tt | qcrit, tt, schematic |
| Pattern bit errors | 0 | 0 at ss after the write-end and sense amplifier changes, 0 at every corner before them | | pattern, ss (others not rerun), schematic |
| Read access, CLK to Q | at most 6 ns (stretch 3 ns) | 1.92 ns at ss, 2.84 ns before the double-tail latch | ss | pattern, ss (others not rerun), schematic |
| Hold SNM | at least 140 mV | 425.7 mV (tt 485.9) | sf | snm, all corners, schematic |
| Hold SNM mean - 4 sigma, ss, 1.08 V, 100 samples | at least 50 mV | 451.8 mV (mean 478.4, sigma 6.65) | ss | snm, mismatch, schematic |
| Hold SNM mean - 4 sigma, ff, 1.08 V, 100 samples | at least 50 mV | 359.1 mV (mean 387.6, sigma 7.12) | ff | snm, mismatch, schematic |
| Supply current, alternating write and read at 50 MHz | at most 200 uA | 154.2 uA | tt | power, tt, schematic |
| Standby leakage | at most 250 nA | 58.4 nA (45.3 before the double-tail latch and the replica row driver) | tt | leakage, tt, schematic |
| Standby leakage, ff, 105 C (stretch) | at most 2 uA | 4.71 uA, missed (before the double-tail latch, not rerun) | ff | leakage, ff, schematic |
| Read bitline split at SAE (our row) | at least 72 mV | 149.4 mV (tt 324.9) | ss | read_margin, all corners, schematic |
| Write complete before WWL falls (our row) | at least 0 ns of slack | 4.52 ns (tt 6.32) | ss | read_margin, all corners, schematic |
| Rise of the low node after a write (our row) | at most 70 mV | 0 mV at every corner | | read_margin, all corners, schematic |
| CLK to Q in the one-column bench (figure) | | 1.83 ns (tt 1.21, sf 1.54, ff 0.92, fs 0.94) | ss | read_margin, all corners, schematic |
| Sense amplifier offset sigma, 30 samples (our row) | at most 8 mV | 6.76 mV | tt | sa_offset, mismatch, schematic |

The figures of read_margin, sa_offset, power, leakage at tt and the pattern at ss that changed with the end of the write and the double-tail latch come from `signoff sim` alone, not yet from a whole CI run.

Both planted faults are caught by `signoff run` in CI, each run at every corner on the schematic. With the gate of TN1 on CD the critical charge ratio falls to 0.97 at fs and below 1.3 at four corners; with the SAE tap two stages early the split at SAE was 8.4 mV at ss and below 72 mV at all five. With the double-tail latch, the early tap gives 7.3 mV at ss, 21.9 at sf, 31.4 at tt, 64.7 at ff and 41.0 at fs (read_margin on the patched schematic with `signoff sim`, not yet through the fault check of `signoff run`).

The stretch leakage row is missed by more than a factor of two. Leakage grows about 100 times from tt to ff at 105 C here, against the 25 to 45 times that the plan assumed.

## Open items

Not built yet: the drawn bitcell and array with their DRC, LVS and extraction, the model, the March C- controller with its bench and flow, the layout and logic faults, the datasheet, and the runs at the crossings of the ranges outside the five corners. `signoff/pending` lists each with its reason, and the rows that wait for them.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges every figure against the specification's limits in `signoff/jacora.limits.toml`, a locked copy that the project does not edit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

On a fresh machine, two commands do all the set-up:

```
make signoff     # builds everything and runs signoff run on each configuration in signoff/
make test        # builds everything and runs the tests of the project's own measurements
```

The whole of CI took 16.6 minutes on 8 cores (108 CPU minutes) on this machine.

`.ci/run` installs what it uses (make and python3-venv from apt, a virtual environment in `build/` with numpy, scipy, matplotlib and pytest from PyPI), runs `make test`, runs `signoff run` on each configuration and prints `signoff/pending`. Every package that the project imports was served by PyPI.

## CPU time at tt

One thread a run, on this machine.

| Bench | What | Budget | CPU time at tt |
|---|---|---|---|
| qcrit | command, two bisections | 1 min | 16 s |
| snm | deck, both transfer curves | 5 s a sample | 3.4 s |
| pattern | deck, 68 cycles, word 15 and column 15 real | 12 min | 15.4 min |
| power | deck, full array, 12 cycles | 6 min | 5.8 min |
| leakage | deck, full array, stopped clock | 2 min | 10.5 min (ff 5.2 min) |
| read_margin | deck, one column | 1 min | 29 s |
| sa_offset | deck, one sense amplifier, 102 decisions | | 8.4 s a sample |

The pattern and the leakage are over the plan's budget. The pattern and power transients start from their `.ic` states with `uic`, since the operating point of the whole macro took about 10 minutes; the leakage keeps its operating point, because its window must see settled cells.

## Layout of the project

| Path | What |
|---|---|
| `xschem/` | leaf cells with their symbols, the reason for each size beside the device |
| `spice/` | the levels above the leaf cells; `gen_netlists.py` types out the array levels |
| `benches/` | ngspice decks |
| `jacora/` | post scripts, the qcrit command bench, the load-cell script and the pattern sequences |
| `tests/` | pytest tests of every measurement, their cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design failures |

Netlists, the load cell and the stimulus files are built into `build/` by `make all` and never committed.
