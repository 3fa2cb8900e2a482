Precharge of a fully discharged read bitline with its column of extracted cells

* SUPPLY
vdd vdd 0 {vdd}

* PRE_B
* The control drives PRE_B through a kit inverter. The read ends at 1 ns.
vpre pre_src 0 pwl(0 0 1n 0 1.05n {vdd})
xbpre pre_b pre_src vdd 0 sg13g2_inv_2

* PRECHARGE AND COLUMN
* Every cell's read stack is off and its RBL stack is the conducting one, as
* after a read of a stored zero.
xdut pre_b rbl rblb vdd jacora_precharge
xcell0 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell1 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell2 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell3 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell4 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell5 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell6 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell7 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell8 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell9 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell10 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell11 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell12 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell13 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell14 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell
xcell15 0 0 0 vdd vdd vdd rbl rblb vdd 0 jacora_bitcell

.ic v(rbl)=0 v(rblb)={vdd} v(xcell0.q)=0 v(xcell0.nq)={vdd} v(xcell1.q)=0 v(xcell1.nq)={vdd} v(xcell2.q)=0 v(xcell2.nq)={vdd} v(xcell3.q)=0 v(xcell3.nq)={vdd} v(xcell4.q)=0 v(xcell4.nq)={vdd} v(xcell5.q)=0 v(xcell5.nq)={vdd} v(xcell6.q)=0 v(xcell6.nq)={vdd} v(xcell7.q)=0 v(xcell7.nq)={vdd} v(xcell8.q)=0 v(xcell8.nq)={vdd} v(xcell9.q)=0 v(xcell9.nq)={vdd} v(xcell10.q)=0 v(xcell10.nq)={vdd} v(xcell11.q)=0 v(xcell11.nq)={vdd} v(xcell12.q)=0 v(xcell12.nq)={vdd} v(xcell13.q)=0 v(xcell13.nq)={vdd} v(xcell14.q)=0 v(xcell14.nq)={vdd} v(xcell15.q)=0 v(xcell15.nq)={vdd}
.save v(pre_b) v(rbl) v(rblb)
.tran 5p 4n

* MEASURES
.meas tran pre_fall WHEN v(pre_b)={vdd/2} FALL=1
.meas tran rbl_restored WHEN v(rbl)={vdd-0.05} RISE=1
.meas tran restore_ns PARAM='1e9*(rbl_restored - pre_fall)'
.meas tran split_end_mv FIND par('1000*abs(v(rblb)-v(rbl))') AT=4n
.end
