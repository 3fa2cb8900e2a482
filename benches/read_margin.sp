read margin of one column through the control and a row driver
.include ../spice/jacora_control.spice
.include ../spice/jacora_decoder.spice
.include ../spice/jacora_column.spice
.include ../build/spice/jacora_bitcell_load.spice
.include ../build/spice/jacora_line_loads.spice

* SUPPLY
vdd vdd 0 {vdd}

* PINS
* Write 1, read, write 0, read, with the rising edges at 5, 25, 45 and 65 ns.
* Exactly four clock pulses, so that no access starts at the end of the run.
* WE and D change at the hold limit, 0.5 ns after each rising edge, and D
* then carries the inverse of the data just written, as the next cycle may.
* Every access is to word 0, so A stays low.
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
ven en_src 0 {vdd}
vwe we_src 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0 25.5n 0 25.6n {vdd} 45.5n {vdd} 45.6n 0)
vd0 d0_src 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0 45.5n 0 45.6n {vdd})
vdx dx_src 0 0
va a_src 0 0
xbclk clk clk_src vdd 0 sg13g2_buf_2
xben en en_src vdd 0 sg13g2_buf_1
xbwe we we_src vdd 0 sg13g2_buf_1
xbd0 d0 d0_src vdd 0 sg13g2_buf_1
xbdx dx dx_src vdd 0 sg13g2_buf_1
xba a a_src vdd 0 sg13g2_buf_1

* CONTROL
xctl clk en we a a a a d0 dx dx dx dx dx dx dx dx dx dx dx dx dx dx dx
+ al0 al1 al2 al3 wren rden cden pre_b wden sae dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 jacora_control

* Each row enable also drives 15 more row drivers over the 16 rows (about 100 um),
* and each column enable 15 more columns over the 16 columns (about 80 um).
* The read's lines carry the other 15 leaves from their extracted netlists
* (jacora/lineload.py): RDEN the row drivers', SAE the sense amplifiers' and
* PRE_B the precharges', each leaf's devices on the line and the rest of its
* capacitance there. The drawn core's lines are the leaves' own wires abutted.
* The write's enables keep their estimates.
xcwren wren 0 cparasitic C=30f
xrdenload rden vdd 0 jacora_rden_load copies=15
xccden cden 0 cparasitic C=30f
xpreload pre_b vdd 0 jacora_pre_b_load copies=15
xcwden wden 0 cparasitic C=42f
xsaeload sae vdd 0 jacora_sae_load copies=15
xcdl1 dl1 0 cparasitic C=4f
xcdl2 dl2 0 cparasitic C=4f
xcdl3 dl3 0 cparasitic C=4f
xcdl4 dl4 0 cparasitic C=4f
xcdl5 dl5 0 cparasitic C=4f
xcdl6 dl6 0 cparasitic C=4f
xcdl7 dl7 0 cparasitic C=4f
xcdl8 dl8 0 cparasitic C=4f
xcdl9 dl9 0 cparasitic C=4f
xcdl10 dl10 0 cparasitic C=4f
xcdl11 dl11 0 cparasitic C=4f
xcdl12 dl12 0 cparasitic C=4f
xcdl13 dl13 0 cparasitic C=4f
xcdl14 dl14 0 cparasitic C=4f
xcdl15 dl15 0 cparasitic C=4f

* ROW 0
* The drawn lines come with the extracted cell and the load cells measured on it.
xpd al0 al1 al2 al3 sela0 sela1 sela2 sela3 selb0 selb1 selb2 selb3 vdd 0 jacora_predecode
xcsa0 sela0 0 cparasitic C=24f
xcsa1 sela1 0 cparasitic C=27f
xcsa2 sela2 0 cparasitic C=27f
xcsa3 sela3 0 cparasitic C=27f
xcsb0 selb0 0 cparasitic C=24f
xcsb1 selb1 0 cparasitic C=27f
xcsb2 selb2 0 cparasitic C=27f
xcsb3 selb3 0 cparasitic C=27f
xrow sela0 selb0 wren rden cden wwl rwl cd cdb vdd 0 jacora_row_driver
xrowload1 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload2 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload3 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload4 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload5 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload6 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload7 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload8 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload9 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload10 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload11 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload12 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload13 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload14 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load
xrowload15 wwl rwl cd cdb vdd vdd vdd vdd vdd 0 jacora_bitcell_load

* COLUMN 0
xdut wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell
xload1 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload2 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload3 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload4 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload5 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload6 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload7 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload8 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload9 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload10 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload11 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload12 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload13 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload14 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xload15 0 0 0 vdd wbl wblb rbl rblb vdd 0 jacora_bitcell_load
xcol pre_b wden sae dl0 wbl wblb rbl rblb q vdd 0 jacora_column

* Q carries the pattern's load on a Q pin: its next stage, an inv_2 as in
* benches/pattern.sp, and the self-test controller's gate inputs on it, taken
* from the synthesised controller. The drawn core adds no wire to Q beyond
* the sense amplifier's own.
xqnext q_next q vdd 0 sg13g2_inv_2
xqload q vdd 0 jacora_q_load

.ic v(xdut.q)=0 v(xdut.nq)={vdd} v(xdut.qc)=0 v(xdut.nqc)={vdd}
* Q starts low, so that both reads toggle it and are timed.
.ic v(xcol.xsense.latch)=0 v(xcol.xsense.latch_b)={vdd}
.save v(rwl) v(cd) v(cdb) v(xctl.start) v(xctl.sae_tap) v(xctl.cd_end) v(clk) v(en) v(we) v(d0) v(sae) v(wwl) v(xdut.q) v(xdut.nq) v(xdut.qc) v(xdut.nqc) v(rbl) v(rblb) v(q) v(vdd)
.tran 50p 86n

.control
run
set wr_singlescale
set wr_vecnames
wrdata read_margin.dat v(rwl) v(cd) v(cdb) v(xctl.start) v(xctl.sae_tap) v(xctl.cd_end) v(clk) v(en) v(we) v(d0) v(sae) v(wwl) v(xdut.q) v(xdut.nq) v(xdut.qc) v(xdut.nqc) v(rbl) v(rblb) v(q) v(vdd)
.endc
.end
