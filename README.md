# Jacora

Jacora is a soft-error-hardened 16-word by 16-bit configuration SRAM macro on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, -40 to 105 C). It holds the setpoints and thresholds of a PMIC, where one upset bit moves a rail. Every bit is a 14T cell whose latch reaches a cap_cmim between qc and nqc through two transmission gates. A strike on a storage node must also charge the capacitor before the cell flips, so the cell's critical charge is well above that of the same latch with its gates held open.

The gates conduct in standby and open for a write. The write drivers flip the latch with the capacitor cut off, the replica chain then reconnects the capacitor while WWL is still high, and the drivers rewrite the cell with the capacitor attached. Reads use a separate two-transistor stack on each storage node and a StrongARM sense amplifier per column, so a read never disturbs the latch. A write ends with WWL first, then the write drivers let go, and only then do the address and data latches pass the next cycle's inputs.

The bitcell is drawn with its 3.0 um MIM above it, and one KLayout script tiles it into the 16 by 16 array. Both pass the kit's DRC and LVS in their own configurations, and every bench simulates the extracted cell. The row driver and the replica chain are drawn by the same script and simulated from their extractions as well. The rest of the periphery (control, predecode, columns) is still schematic and SPICE. A March C- controller in SystemVerilog sits in front of the macro, and a model computes the critical charge from block simulations of the extracted cell. `doc/datasheet.rst` is the datasheet.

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

Every figure below comes from the CI run of this landing (`signoff run` on each configuration in `signoff/`, ngspice 45 with the kit's PSP models), unless its run says otherwise. "Extracted" means the bitcell or the array simulated from its drawn GDS, with capacitance extracted by signoff. The periphery in the macro's benches was schematic in that run, which is why signoff prints those rows as met on the schematic. Since then the row driver and the replica chain are extracted in every bench, and the figures that moved are given under Layout. The pattern runs the synthesised controller in front of the macro, in the kit's cells at transistor level.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| Critical charge ratio, strike on q of a stored zero | at least 1.3 | 1.702 (tt 1.846, ss 1.845, ff 2.000, sf 2.303) | fs | qcrit, every corner, extracted cell |
| Critical charge ratio, strike on nq of a stored one (our row) | at least 1.3 | 1.717 (tt 1.857, ss 1.858, ff 2.009, sf 2.289) | fs | qcrit_nq, every corner, extracted cell |
| Critical charge, gates conducting / held open | | 27.5 fC / 14.8 fC | tt | qcrit, tt, extracted cell |
| Model against transistors, critical charge | at most 10 % | 0.69 % (tt 0.55, ff 0.45, sf 0.60, fs 0.46) | ss | model, every corner, model from block simulations of the extracted cell |
| Model's critical charge ratio, q / nq (our rows) | at least 1.3 | 1.708 / 1.716 (tt 1.846 / 1.856) | fs | model, every corner, model |
| Pattern bit errors | 0 | 0 at every corner | | pattern, every corner, extracted word 15 and column 15, controller in front with TEST low |
| Read access, CLK to Q | at most 6 ns (stretch 3 ns) | 2.309 ns (tt 1.553, sf 2.031, ff 1.282, fs 1.195) | ss | pattern, every corner, extracted word and column, controller in front |
| Hold SNM | at least 140 mV | 425.7 mV (tt 485.9) | sf | snm, every corner, extracted cell |
| Hold SNM mean - 4 sigma, ss, 1.08 V, 100 samples | at least 50 mV | 452.8 mV (mean 479.7, sigma 6.73) | ss | snm, mismatch, schematic cell |
| Hold SNM mean - 4 sigma, ff, 1.08 V, 100 samples | at least 50 mV | 361.4 mV (mean 389.1, sigma 6.91) | ff | snm, mismatch, schematic cell |
| Supply current, alternating write and read at 50 MHz | at most 200 uA | 191.8 uA | tt | power, tt, 256 extracted cells |
| Standby leakage | at most 250 nA | 51.8 nA | tt | leakage, tt, 256 extracted cells |
| Standby leakage, ff, 105 C (stretch) | at most 2 uA | 5.08 uA, missed | ff | leakage, ff, 256 extracted cells |
| Read bitline split at SAE (our row) | at least 72 mV | 116.8 mV (tt 325.1) | ss | read_margin, every corner, extracted cell |
| Write complete before WWL falls (our row) | at least 0 ns of slack | 4.85 ns (tt 6.45) | ss | read_margin, every corner, extracted cell |
| Rise of the low node after a write (our row) | at most 70 mV | 6.6 mV (tt 4.4) | ff | read_margin, every corner, extracted cell |
| Sense amplifier offset sigma, 30 samples (our row) | at most 8 mV | 5.42 mV | tt | sa_offset, mismatch, schematic |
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

The hold SNM mismatch rows stay on the schematic cell, as the specification gives them. The mismatch samples of the kit's devices need the schematic, and the extraction adds only capacitance, which does not move a DC transfer curve.

The strike on q is the worse polarity at every corner but sf, where the strike on nq is 0.6 % lower. At fs, the worst corner, the q strike gives 1.702 and the nq strike 1.717, so the cell's figure is 1.702.

Every planted fault is caught in CI:

- `tg_gate_cd` (TN1's gate contacted to CD in the layout script, GDS rebuilt): qcrit_ratio falls to 0.977 at fs, 1.068 at tt, 1.087 at ss and 1.140 at ff. At sf the fast PMOS alone carries q to the capacitor and the ratio stays at 1.742, so the fault fails four of the five corners.
- `sae_tap_early` (SAE tapped two replica stages early): on the schematic chain the split at SAE fell to 0.12 mV at ss and stayed below 72 mV at all five corners, 56.8 mV at most (ff). The chain is now drawn, so the fault moves the SAE label in the layout script as well, and a patched copy gave 21.9 mV at ff with the extracted chain (read_margin at ff only).
- `mim_edge` (the MIM moved to within the MIM space of the tile edge): DRC of the array fails on MIM.b.
- `tg_gate_cd_model` (the same gate-polarity slip, run through the model): the model's ratio falls to 0.977 at fs and fails `model_ratio_q` at four of the five corners. At sf it gives 1.742, for the same reason as above.
- `march_skip_read` (the down r0 w1 element of the controller loses its read): the controller's bench counts 2050 failed checks, because every run now takes 144 operations. March C- reads each single-cell fault in two elements, so the detected fraction stays at 100 %, and the sequence check catches the fault.

The runs at the crossings of the ranges (fast and hot at 1.08 V, slow and cold against the smallest passives, fast and hot against the largest passives, slow and cold at 1.32 V) are in `doc/crossings.rst`. Every row is met there. The lowest critical charge ratio of all, 1.691, is at ss with 1.08 V, -40 C and bcs passives.

The stretch leakage row is missed by 2.5 times. `doc/leakage.rst` gives the breakdown by block and the three attempts. The control's kit latches, the array's latches and the read stacks fed by the precharge alone draw about 2 uA at ff, so the row is out of reach without new input latches, a new bitcell and floating bitlines in standby.

## Layout

| Block | Size | Area |
|---|---|---|
| jacora_bitcell | 6.4 by 4.5 um pitch | 28.8 um2 a cell (32.5 um2 as signoff measures the drawn outline, with the shared ties and the N-well overhang) |
| jacora_array | 104.0 by 72.24 um with the rail straps | 7525 um2 |
| jacora_row_driver | 21.33 by 4.5 um row pitch | 96.0 um2 a row (108.4 um2 as signoff measures it, with the well and ties past the rails) |
| jacora_replica_chain | 11.1 by 4.5 um | 50.0 um2 (56.3 um2 as signoff measures it) |

The q side of the cell is drawn once and mirrored about the centre line. Rails and ties are on Metal1 at the cell's edges, row lines on Metal2 and bitlines on Metal3. Metal5 is the nqc plate, and TopMetal1 comes down from the top plate (qc) to a Metal5 island beside it. Odd rows and columns of the array are mirrored. `doc/bitcell_layout.png` and `doc/array_corner.png` are drawn from the GDS by `make plots` (`layout/plot_layout.py`).

The row driver sits left of the array at its row pitch, with odd rows mirrored like the array's. Its three NAND3 selects come first, then the WWL, RWL, CD and CDB drivers, each a row of vertical gates with the NMOS above the VSS rail and the PMOS below the VDD rail. SELA and SELB enter on Metal2 at its left edge, WREN, RDEN and CDEN run through it on Metal3, and the four row lines leave on Metal2 at the array's track offsets. The replica chain is the same kind of row, six inverters long. Both pass DRC, LVS and their rows at every corner in their own configurations (`signoff/row_driver.toml`, `signoff/replica_chain.toml`), and the kit's decks find nothing on a trial placement of two mirrored row drivers at the array's left edge.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| WREN to WWL at 0.9 VDD, row of 16 extracted cells (our row) | at most 1 ns | 0.663 ns (tt 0.525) | ss | row_driver, every corner, extracted driver and cells |
| START to SAE (our row) | 0.2 to 1 ns | 0.252 to 0.426 ns (tt 0.314) | fs, ss | replica_chain, every corner, extracted chain |

With the extracted row driver and chain, read_margin gave a split at SAE of 115.4 mV at ss and 337.2 mV at tt, against 109.7 and 313.0 mV with their schematics in the same runs on this machine. The write slack was 4.75 ns at ss (4.96 with the schematics) and read_margin's CLK to Q 2.22 ns at ss (2.12). The extracted chain is about a fifth slower than its schematic (`doc/failures.rst`).

The extracted cell carries its share of every line. On the extracted array each line is within 10 % of sixteen times the cell's share (WWL 39.7 against 36.1 fF, RWL 29.0 against 29.7, CD 22.5 against 21.9, CDB 38.2 against 38.5, WBL 18.6 against 18.6, RBL 15.3 against 14.8 fF), so the pattern, power and leakage benches carry the array's loads through the extracted cells, and the array's estimated wire loads are gone.

Our own LU.b and wide-metal space scripts (`jacora/rules.py`) find no violation on the drawn array, and the farthest part of an N+ area is 3.07 um from a substrate tie. signoff accepts a command bench only when it reads a netlist, so the two rules run in `make test` (`tests/test_drawn_rules.py`) and not as rows of `signoff/array.toml`. `signoff/pending` says so.

## Open items

Every part of the specification is built. `signoff/pending` holds two rows of our own: the hot standby leakage stretch row, missed and out of reach by three recorded attempts (`doc/leakage.rst`), and the LU.b and wide-metal rules, which run in `make test` because signoff cannot take them as a row.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It judges every figure against the specification's limits in `signoff/jacora.limits.toml`, a locked copy that the project does not edit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. This landing ends SIGNOFF PASS on every configuration: `signoff/array.toml`, `signoff/bitcell.toml` and `signoff/jacora.toml`. The stretch rows are printed and gate nothing, so the missed hot leakage row does not stop the PASS.

On a fresh machine, two commands do all the set-up:

```
make signoff     # builds everything and runs signoff run on each configuration in signoff/
make test        # builds everything and runs the tests of the project's own measurements
```

The whole of CI took 37.9 minutes (2272 s) on 8 cores on this machine, from a clean clone with an empty HOME, and 41.5 minutes (2488 s) in a second run after two small refactors, which printed the same figures. The pattern, now with the synthesised controller in front of the macro, is the longest bench at about 30 minutes a corner, so CI is over its 30-minute aim.

`.ci/run` installs what it uses (make and python3-venv from apt, a virtual environment in `build/` with numpy, scipy, matplotlib, pytest, klayout and cocotb from PyPI), runs `make test`, runs `signoff run` on each configuration and prints `signoff/pending`. Every package that the project imports was served by PyPI. ngspice, Icarus Verilog, xschem, KLayout, Magic, netgen, Yosys, OpenROAD with OpenSTA, the OpenROAD flow scripts ($FLOW_HOME) and signoff come with the machine, and `.ci/run` fails when one is missing.

`make selftest` runs the whole March C- in transistors once at tt, outside CI: the synthesised controller with TEST high in front of the macro with all 256 extracted cells (`benches/march.sp`, `longruns/jacora_selftest.toml`). On this landing it ended with test_done and test_pass high and fail_addr 0, after 160 operations on the macro pins, 80 of them reads, in 124 minutes on one thread.

`make crossings` runs each block's shortest bench at the crossings of the ranges from `crossings/jacora_crossings.toml`, outside CI, in about 30 minutes on one core.

## CPU time at tt

One thread a run. The figures are wall times of the CI run, with other benches sharing the 8 cores.

| Bench | What | Budget | Time at tt |
|---|---|---|---|
| qcrit, qcrit_nq | command, two bisections each | 1 min | 25 s, 22 s |
| model | command, block simulations, model and transistor bisections of both polarities | 2 min | 70 s (69 to 85 s over the corners) |
| snm | deck, both transfer curves | 5 s a sample | about 1 s a sample |
| pattern | deck, 68 cycles, word 15 and column 15 real, controller in front | 12 min | 30.1 min (28.7 to 31.0 over the corners) |
| power | deck, full array, 12 cycles | 6 min | 7.7 min |
| leakage | deck, full array, stopped clock, 100 us | 2 min | 31 s (ff 31 s) |
| read_margin | deck, one column | 1 min | 36 s |
| sa_offset | deck, one sense amplifier, 102 decisions | | 11 s a sample |
| bist | command, cocotb in Icarus, March C- fault-free and with each of 1024 faults | 3 min | 12 s, no corner |
| flow | command, stock OpenROAD flow and OpenSTA at two corners, 2 cores | 10 min | 109 s, no corner |
| bitcell_write | deck, one extracted cell | | 2 s |
| array_read | deck, extracted array | | 60 s |

The pattern and power are over the plan's budget. The controller's 1264 transistors made the pattern about a third slower (22.3 minutes at tt before). The pattern and power transients start from their `.ic` states with `uic`, since the operating point of the whole macro took about 10 minutes. The leakage deck starts the same way and runs 100 us, so that the idle stacks settle before its window (50 to 90 us); at tt it read 45.30 nA, as the operating point did, in seconds instead of 5 to 10 minutes.

## Layout of the project

| Path | What |
|---|---|
| `xschem/` | leaf cells with their symbols, the reason for each size beside the device |
| `spice/` | the levels above the leaf cells; `gen_netlists.py` types out the array and macro levels |
| `layout/` | the KLayout script that draws the bitcell and tiles the array, and the plot script |
| `rtl/` | jacora_bist, the March C- controller, in SystemVerilog |
| `benches/` | ngspice decks, and the controller's cocotb tests in `benches/bist/` |
| `jacora/` | post scripts, the command benches (qcrit, model, bist, flow), the load-cell and gate-level netlist scripts, the pattern sequences, the datasheet's plots and our LU.b and wide-metal script |
| `tests/` | pytest tests of every measurement, their cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`jacora.toml`, `bitcell.toml`, `array.toml`), the locked limits and the pending list |
| `crossings/` | the configuration of the runs at the crossings, outside CI |
| `longruns/` | the configuration of the March C- run of the whole macro in transistors, outside CI |
| `doc/` | the datasheet, the model, the design review, the design failures, the crossings, the standby leakage and the plots |

Netlists, GDS, extractions, the load cell, the controller's gate-level netlist and the stimulus files are built into `build/` by `make all` and never committed.
