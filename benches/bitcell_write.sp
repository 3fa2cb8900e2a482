Write of the extracted bitcell with its capacitor attached
.include ../build/spice/jacora_bitcell_load.spice

* SUPPLY
vdd vdd 0 {vdd}

* LINES
* Write a one, then a zero. In each write CD rises first, WWL follows, the
* gates close again 2 ns into WWL, and the bitlines hold until WWL has fallen.
vwwl wwl_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 9.5n {vdd} 9.6n 0 11.5n 0 11.6n {vdd} 19.5n {vdd} 19.6n 0)
vcd cd_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 11n 0 11.1n {vdd} 13.5n {vdd} 13.6n 0)
vwbl wbl_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd})
vwblb wblb_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 10.5n 0 10.6n {vdd})
vlow low 0 0
xbwwl wwl wwl_src vdd 0 sg13g2_buf_4
xbcd cd cd_src vdd 0 sg13g2_buf_1
xbcdb cdb cd_src vdd 0 sg13g2_inv_1
xbrwl rwl low vdd 0 sg13g2_buf_1
xbwbl wbl wbl_src vdd 0 sg13g2_buf_4
xbwblb wblb wblb_src vdd 0 sg13g2_buf_4
xbrbl rbl vdd vdd 0 sg13g2_buf_1
xbrblb rblb vdd vdd 0 sg13g2_buf_1

* ROW AND COLUMN
xdut wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell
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

.ic v(xdut.q)=0 v(xdut.nq)={vdd} v(xdut.qc)=0 v(xdut.nqc)={vdd}
.save v(wwl) v(cd) v(cdb) v(wbl) v(wblb) v(xdut.q) v(xdut.nq) v(xdut.qc) v(xdut.nqc)
.tran 20p 24n uic

* MEASURES
* A write is complete at the last time that q - nq and qc - nqc pass 0.9 VDD
* towards the new data, taken from WWL rising.
.meas tran wwl_one WHEN v(wwl)={vdd/2} RISE=1
.meas tran latch_one WHEN par('v(xdut.q)-v(xdut.nq)')={0.9*vdd} RISE=LAST FROM=1n TO=10n
.meas tran plates_one WHEN par('v(xdut.qc)-v(xdut.nqc)')={0.9*vdd} RISE=LAST FROM=1n TO=10n
.meas tran wwl_zero WHEN v(wwl)={vdd/2} RISE=2
.meas tran latch_zero WHEN par('v(xdut.nq)-v(xdut.q)')={0.9*vdd} RISE=LAST FROM=11n TO=20n
.meas tran plates_zero WHEN par('v(xdut.nqc)-v(xdut.qc)')={0.9*vdd} RISE=LAST FROM=11n TO=20n
.meas tran held_one FIND par('v(xdut.q)-v(xdut.nq)') AT=10.4n
.meas tran held_zero FIND par('v(xdut.nq)-v(xdut.q)') AT=23.9n
.meas tran write_one_ns PARAM='1e9*(max(latch_one, plates_one) - wwl_one)'
.meas tran write_zero_ns PARAM='1e9*(max(latch_zero, plates_zero) - wwl_zero)'
.meas tran write_ns PARAM='max(write_one_ns, write_zero_ns)'
.meas tran held_v PARAM='min(held_one, held_zero)'
.end
