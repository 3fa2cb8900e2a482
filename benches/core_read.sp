Read of the farthest word of the extracted core, from the row driver's enable to Q
.include ../build/spice/core_read_stimulus.inc

* SUPPLIES
* The bench's own gates have their own supply, so the core's is its alone.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlow low 0 0

* ACCESS PHASE
* start stands in for the control's access phase. RDEN, PRE_B and SAE are
* made from it as the control makes them, with SAE from the replica chain.
vstart start_src 0 pwl(0 0 4n 0 4.1n {vdd})
xstart start start_src vbench 0 sg13g2_buf_2
xrden_b rden_b start vbench 0 sg13g2_inv_1
xrden rden rden_b vbench 0 sg13g2_inv_2
xpre_b pre_n start vbench 0 sg13g2_inv_1
xpre pre_b pre_n vbench 0 sg13g2_inv_2
xchain start sae_tap cd_end vbench 0 jacora_replica_chain
xsae_gate sae_n sae_tap start vbench 0 sg13g2_nand2_1
xsae sae sae_n vbench 0 sg13g2_inv_4

* IDLE ENABLES
xwren wren low vbench 0 sg13g2_buf_1
xcden cden low vbench 0 sg13g2_buf_1
xwden wden low vbench 0 sg13g2_buf_1
xdata data low vbench 0 sg13g2_buf_2

* SELECTS
* Word 15, the top row, is farthest from the column periphery, and its
* columns 14 and 15 are farthest from the row driver.
xselect selected vbench vbench 0 sg13g2_buf_2
xidle idle low vbench 0 sg13g2_buf_2

* CORE
xcore vdd 0 wren rden cden pre_b wden sae
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle selected selected
+ data data data data data data data data data data data data data data data data
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 jacora_core

* OUTPUT LOADS
xq14_load q14_next q14 vbench 0 sg13g2_inv_2
xq15_load q15_next q15 vbench 0 sg13g2_inv_2

* uic: every cell and output latch starts from its .ic, and the precharge
* charges the bitlines in the first 4 ns.
.save v(rden) v(sae) v(pre_b) v(q14) v(q15)
.options klu
.tran 20p 8n uic

* MEASURES
* Word 15 holds 0x5555, so Q15 falls and Q14 rises from the latches' inverse start.
.meas tran rden_rise WHEN v(rden)={vdd/2} RISE=1
.meas tran q15_fall WHEN v(q15)={vdd/2} FALL=1 FROM=4n
.meas tran q14_rise WHEN v(q14)={vdd/2} RISE=1 FROM=4n
.meas tran q15_end FIND v(q15) AT=7.9n
.meas tran q14_end FIND v(q14) AT=7.9n
.meas tran read_ns PARAM='1e9*(max(q15_fall, q14_rise) - rden_rise)'
.meas tran read_errors PARAM='(q15_end > vdd/2) + (q14_end < vdd/2)'
.end
