Row driver raising WWL into a row of 16 extracted cells

* SUPPLY
vdd vdd 0 {vdd}

* ENABLES
* The row is selected throughout. CDEN rises first and WREN 1 ns later, as
* the control orders them, and both fall again in the reverse order.
vcden cden_src 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
vwren wren_src 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
vlow low 0 0
xbcden cden cden_src vdd 0 sg13g2_buf_2
xbwren wren wren_src vdd 0 sg13g2_buf_2
xbrden rden low vdd 0 sg13g2_buf_2
xbsela sela vdd vdd 0 sg13g2_buf_1
xbselb selb vdd vdd 0 sg13g2_buf_1

* DRIVER AND ROW
xdut sela selb wren rden cden wwl rwl cd cdb vdd 0 jacora_row_driver
xcell0 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell1 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell2 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell3 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell4 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell5 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell6 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell7 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell8 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell9 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell10 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell11 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell12 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell13 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell14 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell
xcell15 wwl rwl cd cdb 0 vdd vdd vdd vdd 0 jacora_bitcell

.ic v(xcell0.q)={vdd} v(xcell0.nq)=0 v(xcell0.qc)={vdd} v(xcell0.nqc)=0
.save v(wren) v(cden) v(wwl) v(cd) v(cdb) v(rwl)
.tran 10p 9n

* MEASURES
* CD must be up before WWL starts to rise, so that the write finds the
* capacitor cut off.
.meas tran wren_mid WHEN v(wren)={vdd/2} RISE=1
.meas tran wwl_high WHEN v(wwl)={0.9*vdd} RISE=1
.meas tran wwl_start WHEN v(wwl)={0.1*vdd} RISE=1
.meas tran cd_high WHEN v(cd)={0.9*vdd} RISE=1
.meas tran wwl_ns PARAM='1e9*(wwl_high - wren_mid)'
.meas tran cd_lead_ns PARAM='1e9*(wwl_start - cd_high)'
.meas tran rwl_idle_mv MAX v(rwl) FROM=0.5n TO=9n
.end
