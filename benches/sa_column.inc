* TIMING
* One read a run. Row a (RBL falls) or row b (RBLB falls) gets an RWL pulse of fixed timing, and
* its amplitude is level times VDD, negative for row a. The split then grows smoothly from zero
* with the amplitude at every corner, with no step where the search passes from one row to the
* other. Both lines float from the end of the pulse until SAE rises. SAE stays high to the end of
* the run, as in the macro, unless sae_width sets a pulse.
.param level=0 latch_start=0 sae_width=0
.param tprecharge=0.05n trwl=0.2n twidth=150p tsae=0.7n tedge=50p tstop=3.7n
.param amplitude_a={level < 0 ? (0 - level)*vdd : 0}
.param amplitude_b={level > 0 ? level*vdd : 0}
.param tsae_high={sae_width > 0 ? sae_width : tstop}
.csparam vdd_level={vdd}
.csparam rwl_start={trwl}
.csparam rwl_edge={tedge}
.csparam rwl_width={twidth}
.csparam split_time={tsae}
.csparam run_end={tstop}

* SUPPLIES
* The sense amplifier has its own supply so that its read energy is measured alone.
vdd vdd 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vss vss 0 0

* BUFFERS
xpre_buffer pre_b pre_b_source vdd vss sg13g2_buf_1
xsae_buffer sae sae_source vdd vss sg13g2_buf_1
xcw_sae sae vss cparasitic C=2f
xcw_pre_b pre_b vss cparasitic C=1f

* ROW LINES
* Each row line is driven through a kit resistor, so that it follows the pulse's amplitude.
* Fifteen more cells load each line, 2.1 fF each from the extracted cell.
xr_rwl_a rwl_a_source rwl_a vss rppd w=0.5e-6 l=1.8e-6 b=0
xr_rwl_b rwl_b_source rwl_b vss rppd w=0.5e-6 l=1.8e-6 b=0
xcw_rwl_a rwl_a vss cparasitic C=32f
xcw_rwl_b rwl_b vss cparasitic C=32f

* COLUMN
* Row a holds a zero, so its stack pulls RBL down; row b holds a one and pulls RBLB down.
xcell_a wwl rwl_a cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
xcell_b wwl rwl_b cd cdb wbl wblb rbl rblb vdd vss jacora_bitcell
.ic v(xcell_a.q)=0 v(xcell_a.nq)={vdd} v(xcell_a.qc)=0 v(xcell_a.nqc)={vdd}
.ic v(xcell_b.q)={vdd} v(xcell_b.nq)=0 v(xcell_b.qc)={vdd} v(xcell_b.nqc)=0

* IDLE CELLS
* Extracted cells, alternating zeros and ones, so that both lines carry the same leakage. Load
* cells can't stand in. With half of them swapped so that both lines leak alike, 0.3 fF moves
* from RBL to RBLB, and the amplifier's kickback turns that into a 3.9 mV shift of the threshold.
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
vwwl wwl 0 0
vcd cd 0 0
vcdb cdb 0 {vdd}
vwbl wbl 0 0
vwblb wblb 0 0
xprecharge pre_b rbl rblb vdd jacora_precharge

* CONTROL
vpre pre_b_source 0 pwl(0 0 {tprecharge} 0 {tprecharge + tedge} {vdd})
vsae sae_source 0 pwl(0 0 {tsae} 0 {tsae + tedge} {vdd} {tsae + tedge + tsae_high} {vdd}
+ {tsae + 2*tedge + tsae_high} 0)
vrwl_a rwl_a_source 0 pulse(0 {amplitude_a} {trwl} {tedge} {tedge} {twidth} 10n)
vrwl_b rwl_b_source 0 pulse(0 {amplitude_b} {trwl} {tedge} {tedge} {twidth} 10n)

* DEVICE UNDER TEST
xdut sae rbl rblb q vdd_sense vss jacora_sense_amp
xcw_q q vss cparasitic C=2f
xload q_load q vdd vss sg13g2_inv_1

.ic v(xdut.latch)={latch_start} v(xdut.latch_b)={vdd - latch_start}
