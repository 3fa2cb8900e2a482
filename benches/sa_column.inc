* TIMING
* One read a run: precharge, one RWL pulse whose width sets the split, then both lines float
* until SAE rises, so the amplifier decides on a split that no longer moves. A negative width
* reads row a (RBL falls), a positive one row b (RBLB falls).
.param width=0 latch_start=0
.param tprecharge=0.8n trwl=1.0n tsae=1.8n tsae_high=0.8n tedge=50p tstop=3.4n
.param pulse_width={abs(width) + 1p}
.param level_a={width < 0 ? vdd : 0}
.param level_b={width > 0 ? vdd : 0}
.csparam vdd_level={vdd}

* SUPPLIES
* The sense amplifier has its own supply so that its read energy is measured alone.
vdd vdd 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vss vss 0 0

* BUFFERS
xpre_buffer pre_b pre_b_source vdd vss sg13g2_buf_1
xsae_buffer sae sae_source vdd vss sg13g2_buf_1
xrwl_a_buffer rwl_a rwl_a_source vdd vss sg13g2_buf_2
xrwl_b_buffer rwl_b rwl_b_source vdd vss sg13g2_buf_2
xcw_sae sae vss cparasitic C=2f
xcw_pre_b pre_b vss cparasitic C=1f

* ROW LOADS
* Fifteen more cells on each row line, 2.1 fF each from the extracted cell.
xcw_rwl_a rwl_a vss cparasitic C=32f
xcw_rwl_b rwl_b vss cparasitic C=32f

* COLUMN
* Row a holds a zero, so its stack pulls RBL down; row b holds a one and pulls RBLB down.
* The idle rows alternate, so both lines carry the same leakage.
xcell_a wwl rwl_a cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell_b wwl rwl_b cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell2 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell3 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell4 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell5 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell6 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell7 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell8 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell9 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell10 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell11 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell12 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell13 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell14 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell15 wwl vss cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
vwwl wwl 0 0
vcd cd 0 0
vcdb cdb 0 {vdd}
vwbl wbl 0 0
vwblb wblb 0 0
xprecharge pre_b rbl rblb vdd jacora_precharge

.ic v(xcell_a.q)=0 v(xcell_a.nq)={vdd} v(xcell_a.qc)=0 v(xcell_a.nqc)={vdd}
.ic v(xcell_b.q)={vdd} v(xcell_b.nq)=0 v(xcell_b.qc)={vdd} v(xcell_b.nqc)=0
.ic v(xcell2.q)=0 v(xcell2.nq)={vdd} v(xcell2.qc)=0 v(xcell2.nqc)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.nq)=0 v(xcell3.qc)={vdd} v(xcell3.nqc)=0
.ic v(xcell4.q)=0 v(xcell4.nq)={vdd} v(xcell4.qc)=0 v(xcell4.nqc)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.nq)=0 v(xcell5.qc)={vdd} v(xcell5.nqc)=0
.ic v(xcell6.q)=0 v(xcell6.nq)={vdd} v(xcell6.qc)=0 v(xcell6.nqc)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.nq)=0 v(xcell7.qc)={vdd} v(xcell7.nqc)=0
.ic v(xcell8.q)=0 v(xcell8.nq)={vdd} v(xcell8.qc)=0 v(xcell8.nqc)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.nq)=0 v(xcell9.qc)={vdd} v(xcell9.nqc)=0
.ic v(xcell10.q)=0 v(xcell10.nq)={vdd} v(xcell10.qc)=0 v(xcell10.nqc)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.nq)=0 v(xcell11.qc)={vdd} v(xcell11.nqc)=0
.ic v(xcell12.q)=0 v(xcell12.nq)={vdd} v(xcell12.qc)=0 v(xcell12.nqc)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.nq)=0 v(xcell13.qc)={vdd} v(xcell13.nqc)=0
.ic v(xcell14.q)=0 v(xcell14.nq)={vdd} v(xcell14.qc)=0 v(xcell14.nqc)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.nq)=0 v(xcell15.qc)={vdd} v(xcell15.nqc)=0

* CONTROL
vpre pre_b_source 0 pwl(0 0 {tprecharge} 0 {tprecharge + tedge} {vdd})
vsae sae_source 0 pwl(0 0 {tsae} 0 {tsae + tedge} {vdd} {tsae + tedge + tsae_high} {vdd}
+ {tsae + 2*tedge + tsae_high} 0)
vrwl_a rwl_a_source 0 pwl(0 0 {trwl} 0 {trwl + tedge} {level_a} {trwl + tedge + pulse_width} {level_a}
+ {trwl + 2*tedge + pulse_width} 0)
vrwl_b rwl_b_source 0 pwl(0 0 {trwl} 0 {trwl + tedge} {level_b} {trwl + tedge + pulse_width} {level_b}
+ {trwl + 2*tedge + pulse_width} 0)

* DEVICE UNDER TEST
xdut sae rbl rblb q vdd_sense vss jacora_sense_amp
xcw_q q vss cparasitic C=2f
xload q_load q vdd vss sg13g2_inv_1

.ic v(xdut.latch)={latch_start} v(xdut.latch_b)={vdd - latch_start}
