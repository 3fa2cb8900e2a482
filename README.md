# Jacora

Jacora is a soft-error-hardened 16-word by 16-bit configuration SRAM macro on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, -40 to 105 C). It holds the setpoints and thresholds of a PMIC, where one upset bit moves a rail. Every bit is a 14T cell whose latch reaches a cap_cmim between qc and nqc through two transmission gates. A strike on a storage node must also charge the capacitor before the cell flips, so the cell's critical charge is well above that of the same latch with its gates held open.

The gates conduct in standby and open for a write. The write drivers flip the latch with the capacitor cut off, the replica chain then reconnects the capacitor while WWL is still high, and the drivers rewrite the cell with the capacitor attached. Reads use a separate two-transistor stack on each storage node and a StrongARM sense amplifier per column, whose NAND latch holds Q until the next read, so a read never disturbs the cell's latch. A write ends with WWL first, then the write drivers let go, and only then do the address and data latches pass the next cycle's inputs.

The bitcell is drawn with its 3.0 um MIM above it, and one KLayout script (`layout/jacora_layout.py`) draws every leaf of the array, the rows and the columns: the bitcell, the row driver, the replica chain, the precharge, the write driver and the sense amplifier. The same script tiles the 16 by 16 array and assembles the core from the array, 16 row drivers and 16 column slices. Each drawn leaf and the core pass the kit's DRC and LVS in their own configurations, and every bench of the macro simulates the drawn leaves extracted. The control, the predecode and the kit's gates stay schematic, with estimated wire loads. A March C- controller in SystemVerilog sits in front of the macro, and a model computes the critical charge from block simulations of the extracted cell. `doc/datasheet.rst` is the datasheet.

## Block diagram

```
 CLK   en we a[3:0] d[15:0]      TEST rst_n
   |    |  |   |      |            |    |
   |  +-v--v---v------v------------v----v-+  test_done, test_pass,
   |  | jacora_bist: March C- controller, |  fail_addr[3:0]
   |  | mux to the macro pins             |
   |  +--+---------------------------------+
   |     | EN WE A[3:0] D[15:0]     ^ Q[15:0]
   v     v                          |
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

With TEST low the controller's mux passes the user pins to the macro combinationally. With TEST high it runs March C- over the 16 words from registers on the falling clock edge and returns test_done, test_pass and the first failing address. `doc/datasheet.rst` gives the pins, the interface timing and the test sequence.

## Results

Every figure below comes from the CI run of this landing (`signoff run` on each configuration in `signoff/`, ngspice 45 with the kit's PSP models), unless its run says otherwise. "Extracted" means a block simulated from its drawn GDS, with capacitance extracted by signoff. In the macro's benches every drawn leaf (bitcell, row driver, replica chain, precharge, write driver, sense amplifier) is extracted, and the control, the predecode and the kit's gates are schematic with estimated wire loads, which is why signoff prints the macro's rows as met on the schematic. The pattern runs the synthesised controller in front of the macro, in the kit's cells at transistor level.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| Critical charge ratio, strike on q of a stored zero | at least 1.3 | 1.702 (tt 1.846, ss 1.845, ff 2.000, sf 2.303) | fs | qcrit, every corner, extracted cell |
| Critical charge ratio, strike on nq of a stored one (our row) | at least 1.3 | 1.717 (tt 1.857, ss 1.858, ff 2.009, sf 2.289) | fs | qcrit_nq, every corner, extracted cell |
| Critical charge, gates conducting / held open | | 27.5 fC / 14.8 fC | tt | qcrit, tt, extracted cell |
| Model against transistors, critical charge | at most 10 % | 0.69 % (tt 0.55, ff 0.45, sf 0.60, fs 0.46) | ss | model, every corner, model from block simulations of the extracted cell |
| Model's critical charge ratio, q / nq (our rows) | at least 1.3 | 1.708 / 1.716 (tt 1.846 / 1.856) | fs | model, every corner, model |
| Pattern bit errors | 0 | 0 at every corner | | pattern, every corner, extracted word 15, column 15 and drawn leaves, controller in front with TEST low |
| Read access, CLK to Q | at most 6 ns (stretch 3 ns, goal 2.5 ns) | 2.374 ns (tt 1.555, sf 2.048, ff 1.215, fs 1.173) | ss | pattern, every corner, extracted word, column and drawn leaves, controller in front |
| Hold SNM | at least 140 mV | 425.7 mV (tt 485.9) | sf | snm, every corner, extracted cell |
| Hold SNM mean - 4 sigma, ss, 1.08 V, 100 samples | at least 50 mV | 452.8 mV (mean 479.7, sigma 6.73) | ss | snm, mismatch, schematic cell |
| Hold SNM mean - 4 sigma, ff, 1.08 V, 100 samples | at least 50 mV | 361.4 mV (mean 389.1, sigma 6.91) | ff | snm, mismatch, schematic cell |
| Supply current, alternating write and read at 50 MHz | at most 200 uA (goal 150 uA) | 177.3 uA, goal missed | tt | power, tt, 256 extracted cells and drawn leaves |
| Standby leakage | at most 250 nA | 51.1 nA | tt | leakage, tt, 256 extracted cells and drawn leaves |
| Standby leakage, ff, 105 C (stretch) | at most 2 uA | 5.49 uA, missed | ff | leakage, ff, 256 extracted cells and drawn leaves |
| Read bitline split at SAE (our row) | at least 72 mV | 437.5 mV (tt 689.6) | ss | read_margin, every corner, extracted cell and drawn leaves |
| Write complete before WWL falls (our row) | at least 0 ns of slack | 4.710 ns (tt 6.342) | ss | read_margin, every corner, extracted cell and drawn leaves |
| Rise of the low node after a write (our row) | at most 70 mV | 6.83 mV (tt 4.12) | ff | read_margin, every corner, extracted cell and drawn leaves |
| Sense amplifier offset sigma, 30 samples, each midway between its thresholds from Q low and Q high, read stacks on the bitlines (our row) | at most 8 mV | 6.26 mV (tt 5.59) | ff | sa_offset, tt and ff, mismatch on the extracted amplifier, two extracted cells' stacks on the bitlines, drawn precharge |
| Wrong decisions of two full reads, read stacks on the bitlines, no mismatch (our row) | 0 | 0 at tt and ff | | sa_read, tt and ff, extracted amplifier, two extracted cells' stacks on the bitlines, drawn precharge |
| Write with the capacitor attached (our row) | at most 6 ns | 4.40 ns | ss | bitcell_write, every corner, extracted cell (signoff/bitcell.toml) |
| Written difference held after WWL falls (our row) | at least 1 V | 1.079 V | ss | bitcell_write, every corner, extracted cell |
| RWL to a 100 mV drop on the read bitline, farthest cell (our row) | at most 300 ps | 115.4 ps | ss | array_read, every corner, extracted array (signoff/array.toml) |
| Read bitline split 0.3 ns after the RWL driver switches, farthest cell (our row) | at least 120 mV | 280.0 mV | ss | array_read, every corner, extracted array |
| Controller bench, failed checks | 0 | 0 of 4422 | | bist, RTL in Icarus against the Python model of the macro |
| Controller outputs unknown after reset | 0 | 0 | | bist, RTL in Icarus |
| Single-cell faults detected (stretch) | | 100 % of 1024 | | bist, RTL in Icarus |
| Controller route violations | 0 | 0 | | flow, stock OpenROAD flow |
| Controller setup slack, slow / fast Liberty corner, 5 % derate | at least 0 | 0.183 / 0.365 ns | slow | flow, routed controller |
| Controller hold slack, slow / fast Liberty corner, 5 % derate | at least 0 | 0.188 / 0.077 ns | fast | flow, routed controller |

The read path was rebuilt in this landing. The sense amplifier's StrongARM now drives a NAND SR latch drawn beside it, with set_b and reset_b on the VSS-side NMOS of each NAND, so the latch's load on them does not depend on the state it holds, and one inverter drives Q. The control's RDEN and SAE drivers are sized for their lines. `doc/sense_amp.rst` gives the amplifier's sizing. Read access at ss fell from 3.039 to 2.374 ns (pattern). The read path at ss in read_margin (CI run, extracted cell and drawn leaves, the other leaves' loads from their extractions), from CLK's 50 % point:

| Read at ss | From CLK |
|---|---|
| RWL rises | 0.766 ns |
| sae_tap rises | 0.675 ns |
| SAE rises | 1.213 ns |
| Q | 2.319 ns |

Q comes 1.106 ns after SAE on a 437.5 mV split. With a 50 mV input the drawn amplifier takes 1.350 / 1.321 ns from SAE to a rising / falling Q at ss (sa_systematic, extracted), against 1.42 ns before and the goal of 0.8 ns, which is missed: the schematic takes 0.99 ns, and the drawn wiring and the longer gates that keep the offset within its row take the rest. read_margin's SAE, RDEN and PRE_B carry the other leaves from their extracted netlists and Q the controller's inputs and an inv_2 (`jacora/lineload.py`), so its CLK to Q at ss is within 2.3 % of the pattern's.

The StrongARM's kickback pulls the high read bitline down once SAE fires. Its lowest level after SAE is 0.619 V at worst (sf), 0.666 V at ss and 0.649 V at ff (0.665 V at tt), from `high_bitline_min_v` of read_margin in the CI run, with the extracted cell and the drawn leaves. The precharge restores it in the next CLK low phase.

The offset bench reads two extracted cells' stacks on bitlines that carry 14 more extracted cells and the drawn precharge, and applies the kit's mismatch to the extracted amplifier. A fixed 150 ps RWL pulse on one row or the other, fed through a kit resistor, sets the split by its amplitude, so the split passes through zero smoothly at every corner. SAE stays high to the end of each read, as in the macro. Each sample is searched twice, from Q low and from Q high, every read measuring its split, until each threshold is bracketed within 0.5 mV, and its offset is the midpoint of the two thresholds. The old bench's 0.8 ns SAE pulse cut off slow decisions near the threshold and left a dead band of 13.6 mV at tt, which had put the samples' mean at +7.9 mV (`doc/failures.rst`).

`sa_read` reads the same column with no mismatch, once at tt and once at ff. Two full reads, one each way from the opposite output, give the read energy and the delay from SAE to Q, and the same search gives the threshold of the real bitlines from both states:

| Figure (sa_read and sa_offset, CI run, extracted amplifier and cells) | tt | ff |
|---|---|---|
| Read energy from the amplifier's supply (goal 150 fJ at tt) | 185.2 fJ | 242.7 fJ |
| SAE to Q, rising / falling | 0.744 / 0.771 ns | 0.607 / 0.624 ns |
| Threshold of the real bitlines, no mismatch (systematic offset) | -3.55 mV | -3.97 mV |
| Its hysteresis, from Q low less from Q high | 1.18 mV | 1.18 mV |
| Offset sigma, 30 samples | 5.59 mV | 6.26 mV |
| Samples' hysteresis | 0.53 to 1.50 mV | 0.59 to 1.65 mV |
| Reads a sample, both states | 9 to 14 | 9 to 16 |

The old drawn amplifier read 272.2 fJ at tt on this bench, so the read energy fell by 32 %, and the 150 fJ goal is missed: the pairs kept their gate area for the offset row (`doc/sense_amp.rst`). `make sa-offset-corners` runs the offset bench once at ss, sf and fs, outside CI, in about 12 minutes on 2 cores. Every corner is within the 8 mV of the row:

| Corner (sa-offset-corners, 30 samples, extracted amplifier) | Sigma | Mean | Samples' hysteresis |
|---|---|---|---|
| ss | 4.83 mV | -2.52 mV | -0.28 to 0.17 mV |
| sf | 5.49 mV | -2.23 mV | 0.91 to 1.82 mV |
| fs | 5.65 mV | -3.04 mV | 0.25 to 1.21 mV |

The power bench gives each block its own supply and prints its share (power, tt, CI run, 256 extracted cells and drawn leaves). The goal of the read path's rebuild was 160 uA. The amplifiers fell from 83.9 to 57.3 uA, and the control rose from 45.6 to 51.7 uA with the larger SAE and RDEN drivers, so the total is 177.3 uA and the goal is missed. `doc/power.rst` gives the earlier attempts toward the specification's 150 uA goal.

| Block | Supply current at tt | Before the rebuild |
|---|---|---|
| Sense amplifiers | 57.3 uA | 83.9 uA |
| Control | 51.7 uA | 45.6 uA |
| Write drivers | 23.8 uA | 24.7 uA |
| Array | 18.5 uA | 18.5 uA |
| Precharge | 15.9 uA | 14.4 uA |
| Decoder and row drivers | 10.0 uA | 10.0 uA |
| Total | 177.3 uA | 197.1 uA |

The hold SNM mismatch rows stay on the schematic cell, as the specification gives them. The mismatch samples of the kit's devices need the schematic, and the extraction adds only capacitance, which does not move a DC transfer curve.

The strike on q is the worse polarity at every corner but sf, where the strike on nq is 0.6 % lower. At fs, the worst corner, the q strike gives 1.702 and the nq strike 1.717, so the cell's figure is 1.702.

Every planted fault is caught in CI:

- `tg_gate_cd` (TN1's gate contacted to CD in the layout script, GDS rebuilt): qcrit_ratio falls to 0.977 at fs, 1.068 at tt, 1.087 at ss and 1.140 at ff. At sf the fast PMOS alone carries q to the capacitor and the ratio stays at 1.742, so the fault fails four of the five corners.
- `sae_tap_early` (the control's SAE gate takes start, the replica chain's input, in place of its tap): the split at SAE falls to 0.05 mV at ss and stays below 72 mV at all five corners, 58.1 mV at most. The chain's tap two stages early, the fault before the read path's rebuild, now leaves 73.7 mV at worst and no longer fails the row (`doc/failures.rst`).
- `mim_edge` (the MIM moved to within the MIM space of the tile edge): DRC of the array fails on MIM.b.
- `tg_gate_cd_model` (the same gate-polarity slip, run through the model): the model's ratio falls to 0.977 at fs and fails `model_ratio_q` at four of the five corners. At sf it gives 1.742, for the same reason as above.
- `latch_dummy_missing` (the layout script draws MNL1's half of the lower row of the sense amplifier's NMOS latch pair without its end dummy, `signoff/sense_amp.toml`): the systematic offset of the drawn amplifier reaches 18.3 to 28.6 mV (ff) against 1.5 mV, at all five corners.
- `march_skip_read` (the down r0 w1 element of the controller loses its read): the controller's bench counts 2050 failed checks, because every run now takes 144 operations. March C- reads each single-cell fault in two elements, so the detected fraction stays at 100 %, and the sequence check catches the fault.

The runs at the crossings of the ranges (fast and hot at 1.08 V, slow and cold against the smallest passives, fast and hot against the largest passives, slow and cold at 1.32 V) are in `doc/crossings.rst`, from the last landing with the schematic periphery. Every row was met there. The lowest critical charge ratio of all, 1.691, is at ss with 1.08 V, -40 C and bcs passives.

The stretch leakage row is missed by 2.7 times (5.49 uA, of which the sense amplifiers draw 1.48 uA and the control 1.34 uA, against 5.54, 1.86 and 1.01 uA before the read path's rebuild). `doc/leakage.rst` gives the breakdown by block and the three attempts. The control's kit latches, the array's latches and the read stacks fed by the precharge alone draw about 2 uA at ff, so the row is out of reach without new input latches, a new bitcell and floating bitlines in standby.

## Layout

| Block | Size | Area |
|---|---|---|
| jacora_bitcell | 6.4 by 4.5 um pitch | 28.8 um2 a cell (32.5 um2 as signoff measures the drawn outline, with the shared ties and the N-well overhang) |
| jacora_array | 104.0 by 72.24 um with the rail straps | 7525 um2 |
| jacora_row_driver | 21.33 by 4.5 um row pitch | 96.0 um2 a row (108.4 um2 as signoff measures it, with the well and ties past the rails) |
| jacora_replica_chain | 11.1 by 4.5 um | 50.0 um2 (56.3 um2 as signoff measures it) |
| jacora_precharge | 6.4 by 2.2 um column pitch | 14.1 um2 (14.8 um2 as signoff measures it) |
| jacora_write_driver | 6.4 by 6.5 um | 41.6 um2 (44.1 um2 as signoff measures it) |
| jacora_sense_amp | 6.4 by 17.69 um | 113.2 um2 (117.25 um2 as signoff measures it), against 230.2 um2 before |
| jacora_core | 125.33 by 99.03 um | 12411 um2, against 14703 um2 before |

The q side of the cell is drawn once and mirrored about the centre line. Rails and ties are on Metal1 at the cell's edges, row lines on Metal2 and bitlines on Metal3. Metal5 is the nqc plate, and TopMetal1 comes down from the top plate (qc) to a Metal5 island beside it. Odd rows and columns of the array are mirrored. `doc/bitcell_layout.png` and `doc/array_corner.png` are drawn from the GDS by `make plots` (`layout/plot_layout.py`), and so are `doc/column_slice.png` (column 0 from the sense amplifier up to the first row of cells) and `doc/core_corner.png` (the core's lower left corner, with the row drivers, the array's corner and two column slices).

The row driver sits left of the array at its row pitch, with odd rows mirrored like the array's. Its three NAND3 selects come first, then the WWL, RWL, CD and CDB drivers, each a row of vertical gates with the NMOS above the VSS rail and the PMOS below the VDD rail. SELA and SELB enter on Metal2 at its left edge, WREN, RDEN and CDEN run through it on Metal3, and the four row lines leave on Metal2 at the array's track offsets and abut the array's row lines. The replica chain is the same kind of row, six inverters long.

Each column slice stacks the precharge, the write driver and the sense amplifier under the array at its 6.4 um pitch, mirrored in odd columns like the array. The read bitlines run straight down on Metal3 from the array's edge at 0.85 um from each side, and PRE_B, WDEN and SAE run across the slices on Metal2. The sense amplifier is drawn from the VDD rail up as the reset devices, the PMOS latch pair, a band with the NAND latch and the Q driver (PMOS below, NMOS above, with shared gates), the NMOS latch pair, the input pair and the tail under the VSS rail, mirror-symmetric about the column's centre line. Each pair is a common-centroid group over two rows, cross-coupled in both rows, with a dummy at each outer end. set_b and reset_b stay inside the StrongARM and the latch beside it, at 10.6 and 10.7 fF each against about 21 fF before, and their Metal3 buses are kept apart, because thick Metal3 couples about 0.23 fF a micron at minimum space and the amplifier moves about 23 mV a femtofarad of imbalance on set_b (`doc/failures.rst`). SAE runs across the column on Metal2 and down both column edges on Metal3, where it merges with the neighbour's. The VSS strap on the left edge is Metal2 through the latch and input rows. Q leaves on Metal4 down the column's centre, from the driver's two fingers. The slices' rails run out on Metal1 to the row drivers' Metal3 straps. D stays on Metal4 at the write driver's lower edge, inside the core.

The core's lower left corner below the row drivers is empty: the control and predecode, still schematic, are meant to go there.

Every drawn leaf has a configuration of its own with the five locked corners and one row of ours on a short bench, and the core has one read. Each passes DRC, LVS and its row at every corner in the CI run of this landing.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| WREN to WWL at 0.9 VDD, row of 16 extracted cells (our row) | at most 1 ns | 0.663 ns (tt 0.525) | ss | row_driver, every corner, extracted driver and cells (`signoff/row_driver.toml`) |
| START to SAE (our row) | 0.2 to 1 ns | 0.252 to 0.426 ns (tt 0.314) | fs, ss | replica_chain, every corner, extracted chain (`signoff/replica_chain.toml`) |
| PRE_B to a discharged RBL within 50 mV of VDD, 16 extracted cells (our row) | at most 1 ns | 0.239 ns (tt 0.171) | ss | precharge, every corner (`signoff/precharge.toml`) |
| WDEN to the write bitline below 10 % of VDD, 16 extracted cells (our row) | at most 1 ns | 0.381 ns (tt 0.233) | ss | write_driver, every corner (`signoff/write_driver.toml`) |
| Systematic offset of the drawn amplifier, no mismatch (our row) | at most 1.5 mV | 0.249 mV (tt 0.245, ss 0.236), within the bench's 0.25 mV resolution | ff | sa_systematic, every corner (`signoff/sense_amp.toml`) |
| Hysteresis of the drawn amplifier, rising less falling sweep, SAE low 1.5 ns (our row) | at most 2 mV | 1.250 mV (0.235 at most elsewhere) | sf | sa_systematic, every corner (`signoff/sense_amp.toml`) |
| Read of word 15, columns 14 and 15, RDEN to Q (our row) | at most 2.5 ns | 2.191 ns (tt 1.466, sf 1.895, ff 1.167, fs 1.127), against 2.385 ns before | ss | core_read, every corner, extracted core (`signoff/core.toml`) |
| Wrong values of Q14 and Q15 after that read (our row) | 0 | 0 at every corner | | core_read, every corner, extracted core |

The extracted cell carries its share of every line. On the extracted array each line is within 10 % of sixteen times the cell's share (WWL 39.7 against 36.1 fF, RWL 29.0 against 29.7, CD 22.5 against 21.9, CDB 38.2 against 38.5, WBL 18.6 against 18.6, RBL 15.3 against 14.8 fF), so the pattern, power and leakage benches carry the array's loads through the extracted cells, and the array's estimated wire loads are gone.

Our own LU.b and wide-metal space scripts (`jacora/rules.py`) find no violation on the drawn array, and the farthest part of an N+ area is 3.07 um from a substrate tie. signoff accepts a command bench only when it reads a netlist, so the two rules run in `make test` (`tests/test_drawn_rules.py`) and not as rows of `signoff/array.toml`. `signoff/pending` says so. They were not run on the core.

## Open items

Every part of the specification is built. `signoff/pending` holds three rows of our own: the hot standby leakage stretch row, missed and out of reach by three recorded attempts (`doc/leakage.rst`), the LU.b and wide-metal rules, which run in `make test` because signoff cannot take them as a row, and CI's CPU budget, missed at 217.5 CPU-minutes against 180 (`doc/cpu.rst`).

The read path's goals, which gate nothing, are printed and recorded:

| Goal | Figure | Run |
|---|---|---|
| Read access at most 2.5 ns at every corner | met, 2.374 ns at ss; 2.557 ns at ss with 1.08 V and 105 C, a crossing | pattern, CI run and `make pattern-crossings`, extracted |
| Supply current at most 160 uA at tt | missed, 177.3 uA | power, CI run, extracted |
| Read energy at most 150 fJ at tt | missed, 185.2 fJ | sa_read, CI run, extracted |
| SAE to Q at most 0.8 ns at ss | missed, 1.350 / 1.321 ns rising / falling | sa_systematic, CI run, extracted |
| Sense amplifier at most 18 um tall | met, 17.69 um | layout |
| Core area down by a tenth | met, 12411 against 14703 um2 | layout |

The supply current's goal of 150 uA at tt from the specification is missed after four recorded attempts (`doc/power.rst`). The best figure is 177.3 uA, within the 200 uA limit.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges every figure against the specification's limits in `signoff/jacora.limits.toml`, a locked copy that the project does not edit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. This landing ends SIGNOFF PASS on every configuration: the macro's (`signoff/jacora.toml`), the array's, the core's and those of the bitcell, the row driver, the replica chain, the precharge, the write driver and the sense amplifier. The stretch rows are printed and gate nothing, so the missed hot leakage row does not stop the PASS.

On a fresh machine, two commands do all the set-up:

```
make signoff     # builds everything and runs signoff run on each configuration in signoff/
make test        # builds everything and runs the tests of the project's own measurements
```

The whole of CI took 37.1 minutes on 8 cores on this machine, from a clean clone of this landing with an empty HOME, and 217.5 CPU-minutes in all, against a budget of 180. On 2 cores the same sum would take about 109 minutes, against CI's 120, so the budget is missed and the room it was meant to leave is not there. An earlier clean-clone run of the same circuits, whose planted early-SAE fault was no longer caught, gave the same figures in 37.8 minutes and 222.3 CPU-minutes. The runs before the read path's rebuild took 229.2 and 252.3 CPU-minutes. The table under CPU time gives each run. The pattern is the longest run, 27 to 29 minutes a corner, against its bench's limit of 80 minutes. `doc/cpu.rst` gives the solver and bench changes that we tried: the trapezoidal method took 17 to 25 % fewer iterations on the pattern but moved its read access by up to 5.4 % at ff, sf and fs, because it stepped across the Q edges, so every deck keeps gear. The rebuilt amplifier did not lighten the pattern, because it still extracts to 59 devices with its fingers and end dummies.

`.ci/run` installs what it uses (make and python3-venv from apt, a virtual environment in `build/` with numpy, scipy, matplotlib, pytest, klayout and cocotb from PyPI), runs `make test`, runs `signoff run` on each configuration and prints `signoff/pending`. On 4 cores or more it starts `signoff/jacora.toml` on all cores but two and runs the other configurations one after another beside it on those two. On 3 cores or fewer the macro's configuration gets every core, and the others follow it. It prints the wall and CPU time of the tests and of each configuration. Every package that the project imports was served by PyPI. ngspice, Icarus Verilog, xschem, KLayout, Magic, netgen, Yosys, OpenROAD with OpenSTA, the OpenROAD flow scripts ($FLOW_HOME) and signoff come with the machine, and `.ci/run` fails when one is missing.

`make selftest` runs the whole March C- in transistors once at tt, outside CI: the synthesised controller with TEST high in front of the macro with all 256 extracted cells (`benches/march.sp`, `longruns/jacora_selftest.toml`). It was not rerun with the drawn periphery. On the last landing, with the schematic periphery, it ended with test_done and test_pass high and fail_addr 0, after 160 operations on the macro pins, 80 of them reads, in 124 minutes on one thread.

`make crossings` runs each block's shortest bench at the crossings of the ranges from `crossings/jacora_crossings.toml`, outside CI, in about 30 minutes on one core. It was not rerun with the drawn periphery, so `doc/crossings.rst` gives the last landing's figures.

`make -j5 pattern-crossings` runs the whole pattern once at five crossings, outside CI, in about 45 minutes on 5 cores: ss at 1.08 V and 105 C, where gear stopped the pattern with "timestep too small" until vntol went to 10 uV (`doc/failures.rst`), and the four crossings above. On the rebuilt read path every crossing gave 0 bit errors, and read access was 2.557 ns at worst (ss at 1.08 V and 105 C), within the 6 ns row and the 3 ns stretch row (`doc/crossings.rst`).

## CPU time

One thread a simulation. The first table is the CPU time that `.ci/run` printed for the tests and for each configuration (user and system time over every process below it) in the CI run of this landing on 8 cores, where `signoff/jacora.toml` ran on 6 cores and the others one after another beside it on 2.

| Part of CI | CPU-minutes | Wall |
|---|---|---|
| `make test`, the build and 358 tests | 1.2 | 1.0 min |
| `signoff/jacora.toml` | 191.2 | 36.1 min |
| `signoff/sense_amp.toml` | 9.1 | 5.5 min |
| `signoff/core.toml` | 7.4 | 4.3 min |
| `signoff/array.toml` | 5.7 | 3.4 min |
| `signoff/bitcell.toml`, `precharge.toml`, `replica_chain.toml`, `row_driver.toml`, `write_driver.toml` | 2.9 | 1.6 min |
| Whole of `.ci/run` | 217.5 | 37.1 min |

On 2 cores the 217.5 CPU-minutes take at least 109 minutes, within CI's 120 but over the budget of 180 CPU-minutes (`signoff/pending`, `doc/cpu.rst`). The second table splits the runs by bench, from each run folder's first and last file. These are wall times with other runs sharing the cores, so their sum is above the CPU time.

| Configuration | Bench | What | Runs | Time a run | All runs |
|---|---|---|---|---|---|
| jacora | pattern | deck, 68 cycles, word 15 and column 15 real, drawn leaves, controller in front | 5 corners | 26.8 to 28.9 min | 138.7 min |
| jacora | sa_offset | deck, two read stacks and the amplifier, a search from each state of Q, 9 to 16 reads | 30 samples at tt and ff | 8 to 19 s | 13.0 min |
| jacora | power | deck, full array, 12 cycles, KLU | tt | 6.5 min | 6.5 min |
| jacora | model | command, block simulations, model and transistor bisections of both polarities | 5 corners | 1.0 to 1.3 min | 5.7 min |
| jacora | read_margin | deck, one column, line loads from the extracted leaves | 5 corners | 0.7 to 1.6 min | 4.5 min |
| jacora | qcrit, qcrit_nq | command, two bisections each | 5 corners each | 0.3 to 0.5 min | 3.7 min |
| jacora | snm | deck, both transfer curves | 5 corners and 200 samples | about 1 s | 2.7 min |
| jacora | flow | command, stock OpenROAD flow and OpenSTA, 2 cores | 1 | 1.6 min | 1.6 min |
| jacora | leakage | deck, full array, stopped clock, 100 us | tt, ff | 0.5 to 0.6 min | 1.1 min |
| jacora | sa_read | deck, two full reads and the search from both states, no mismatch | tt, ff | 0.3 min | 0.5 min |
| jacora | bist | command, cocotb in Icarus | 1 | 0.2 min | 0.2 min |
| jacora | faults | four planted faults, each rebuilt and rerun on its rows | 4 | 0.2 to 6.2 min | 13.0 min |
| core | core_read | deck, extracted core, one read | 5 corners | 1.2 to 1.5 min | 6.7 min |
| array | array_read | deck, extracted array | 5 corners | 0.9 to 1.1 min | 4.8 min |
| sense_amp | sa_systematic | deck, one amplifier, 388 decisions in 0.5 mV steps, and its fault | 5 corners twice | 0.9 to 1.0 min | 4.7 min and the fault's reruns |
| bitcell, row_driver, replica_chain, precharge, write_driver | one short deck each | | 5 corners each | 19 s at most | 2.7 min |

Every run finishes within half of its bench's time limit: the pattern's limit is 80 minutes, and every other bench has signoff's 30 minutes or the limit in its configuration.

DRC, LVS and extraction take 10 to 40 s a configuration. The pattern and power transients start from their `.ic` states with `uic`, since the operating point of the whole macro took about 10 minutes. The leakage deck starts the same way and runs 100 us, so that the idle stacks settle before its window (50 to 90 us).

## Layout of the project

| Path | What |
|---|---|
| `xschem/` | leaf cells with their symbols, the reason for each size beside the device |
| `spice/` | the levels above the leaf cells, typed out by `jacora/netlists.py` from one port list that the stimulus and supply scripts share |
| `layout/` | the KLayout script that draws every leaf, tiles the array and assembles the core, and the plot script |
| `rtl/` | jacora_bist, the March C- controller, in SystemVerilog |
| `benches/` | ngspice decks, and the controller's cocotb tests in `benches/bist/` |
| `jacora/` | post scripts, the command benches (qcrit, model, bist, flow), the load-cell, line-load and gate-level netlist scripts, the pattern sequences, the datasheet's plots and our LU.b and wide-metal script |
| `tests/` | pytest tests of every measurement, their cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the macro's, one for each drawn leaf, the array's and the core's), the locked limits and the pending list |
| `crossings/` | the configuration of the runs at the crossings, outside CI |
| `longruns/` | the configuration of the March C- run of the whole macro in transistors, outside CI |
| `doc/` | the datasheet, the model, the design review, the design failures, the crossings, the standby leakage, the supply current and the plots |

Netlists, GDS, extractions, the load cell, the controller's gate-level netlist and the stimulus files are built into `build/` by `make all` and never committed.
