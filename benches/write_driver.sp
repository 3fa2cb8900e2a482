Write driver pulling each write bitline low into its column of extracted cells

* SUPPLY
vdd vdd 0 {vdd}

* WDEN AND D
* The control drives WDEN through a kit NAND2. D is low for the first write
* (WBL falls) and high for the second (WBLB falls).
vwden wden_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0 10n 0 10.05n {vdd})
vd d_src 0 pwl(0 0 5.5n 0 5.55n {vdd})
xbwden wden wden_src vdd vdd 0 sg13g2_nand2_2
xbd d d_src vdd 0 sg13g2_buf_1

* DRIVER AND COLUMN
* No WWL is high, so the line carries the access devices and the wire of 16 cells.
xdut wden d wbl wblb vdd 0 jacora_write_driver
xcell0 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell1 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell2 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell3 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell4 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell5 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell6 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell7 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell8 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell9 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell10 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell11 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell12 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell13 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell14 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell
xcell15 0 0 0 vdd wbl wblb vdd vdd vdd 0 jacora_bitcell

.ic v(xcell0.q)=0 v(xcell0.nq)={vdd} v(xcell1.q)=0 v(xcell1.nq)={vdd} v(xcell2.q)=0 v(xcell2.nq)={vdd} v(xcell3.q)=0 v(xcell3.nq)={vdd} v(xcell4.q)=0 v(xcell4.nq)={vdd} v(xcell5.q)=0 v(xcell5.nq)={vdd} v(xcell6.q)=0 v(xcell6.nq)={vdd} v(xcell7.q)=0 v(xcell7.nq)={vdd} v(xcell8.q)=0 v(xcell8.nq)={vdd} v(xcell9.q)=0 v(xcell9.nq)={vdd} v(xcell10.q)=0 v(xcell10.nq)={vdd} v(xcell11.q)=0 v(xcell11.nq)={vdd} v(xcell12.q)=0 v(xcell12.nq)={vdd} v(xcell13.q)=0 v(xcell13.nq)={vdd} v(xcell14.q)=0 v(xcell14.nq)={vdd} v(xcell15.q)=0 v(xcell15.nq)={vdd}
.save v(wden) v(d) v(wbl) v(wblb)
.tran 5p 12n

* MEASURES
.meas tran wden_one WHEN v(wden)={vdd/2} RISE=1
.meas tran wbl_low WHEN v(wbl)={0.1*vdd} FALL=1
.meas tran wden_two WHEN v(wden)={vdd/2} RISE=2
.meas tran wblb_low WHEN v(wblb)={0.1*vdd} FALL=1
.meas tran wbl_fall_ns PARAM='1e9*(wbl_low - wden_one)'
.meas tran wblb_fall_ns PARAM='1e9*(wblb_low - wden_two)'
.meas tran pull_ns PARAM='max(wbl_fall_ns, wblb_fall_ns)'
.end
