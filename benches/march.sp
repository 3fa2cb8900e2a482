jacora March C- self-test of the whole macro

.include ../spice/jacora_macro.spice
.include ../spice/jacora_control.spice
.include ../spice/jacora_decoder.spice
.include ../spice/jacora_column.spice
.include ../spice/jacora_array.spice
.include ../build/spice/jacora_bist.spice
.include ../build/spice/march_stimulus.inc

* SUPPLY
vdd vdd 0 {vdd}

* INPUT DRIVERS
* The user pins stay low. TEST rises after the reset and starts the run.
xclk_driver clk clk_source vdd 0 sg13g2_buf_4
xrst_driver rst_n rst_n_source vdd 0 sg13g2_buf_2
xtest_driver test test_source vdd 0 sg13g2_buf_2
xen_driver en en_source vdd 0 sg13g2_buf_2
xwe_driver we we_source vdd 0 sg13g2_buf_2
xa0_driver a0 a0_source vdd 0 sg13g2_buf_2
xa1_driver a1 a1_source vdd 0 sg13g2_buf_2
xa2_driver a2 a2_source vdd 0 sg13g2_buf_2
xa3_driver a3 a3_source vdd 0 sg13g2_buf_2
xd0_driver d0 d0_source vdd 0 sg13g2_buf_2
xd1_driver d1 d1_source vdd 0 sg13g2_buf_2
xd2_driver d2 d2_source vdd 0 sg13g2_buf_2
xd3_driver d3 d3_source vdd 0 sg13g2_buf_2
xd4_driver d4 d4_source vdd 0 sg13g2_buf_2
xd5_driver d5 d5_source vdd 0 sg13g2_buf_2
xd6_driver d6 d6_source vdd 0 sg13g2_buf_2
xd7_driver d7 d7_source vdd 0 sg13g2_buf_2
xd8_driver d8 d8_source vdd 0 sg13g2_buf_2
xd9_driver d9 d9_source vdd 0 sg13g2_buf_2
xd10_driver d10 d10_source vdd 0 sg13g2_buf_2
xd11_driver d11 d11_source vdd 0 sg13g2_buf_2
xd12_driver d12 d12_source vdd 0 sg13g2_buf_2
xd13_driver d13 d13_source vdd 0 sg13g2_buf_2
xd14_driver d14 d14_source vdd 0 sg13g2_buf_2
xd15_driver d15 d15_source vdd 0 sg13g2_buf_2

* CONTROLLER
xbist vdd 0 clk rst_n test en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mem_en mem_we mem_a0 mem_a1 mem_a2 mem_a3 mem_d0 mem_d1 mem_d2 mem_d3 mem_d4 mem_d5 mem_d6 mem_d7 mem_d8 mem_d9 mem_d10 mem_d11 mem_d12 mem_d13 mem_d14 mem_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 test_done test_pass fail_addr0 fail_addr1 fail_addr2 fail_addr3 jacora_bist

* MACRO
xmacro vdd 0 clk mem_en mem_we mem_a0 mem_a1 mem_a2 mem_a3 mem_d0 mem_d1 mem_d2 mem_d3 mem_d4 mem_d5 mem_d6 mem_d7 mem_d8 mem_d9 mem_d10 mem_d11 mem_d12 mem_d13 mem_d14 mem_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 jacora_macro

* LOADS
xq0_load q0_next q0 vdd 0 sg13g2_inv_2
xq1_load q1_next q1 vdd 0 sg13g2_inv_2
xq2_load q2_next q2 vdd 0 sg13g2_inv_2
xq3_load q3_next q3 vdd 0 sg13g2_inv_2
xq4_load q4_next q4 vdd 0 sg13g2_inv_2
xq5_load q5_next q5 vdd 0 sg13g2_inv_2
xq6_load q6_next q6 vdd 0 sg13g2_inv_2
xq7_load q7_next q7 vdd 0 sg13g2_inv_2
xq8_load q8_next q8 vdd 0 sg13g2_inv_2
xq9_load q9_next q9 vdd 0 sg13g2_inv_2
xq10_load q10_next q10 vdd 0 sg13g2_inv_2
xq11_load q11_next q11 vdd 0 sg13g2_inv_2
xq12_load q12_next q12 vdd 0 sg13g2_inv_2
xq13_load q13_next q13 vdd 0 sg13g2_inv_2
xq14_load q14_next q14 vdd 0 sg13g2_inv_2
xq15_load q15_next q15 vdd 0 sg13g2_inv_2
xdone_load test_done_next test_done vdd 0 sg13g2_inv_1
xpass_load test_pass_next test_pass vdd 0 sg13g2_inv_1
xfail0_load fail_addr0_next fail_addr0 vdd 0 sg13g2_inv_1
xfail1_load fail_addr1_next fail_addr1 vdd 0 sg13g2_inv_1
xfail2_load fail_addr2_next fail_addr2 vdd 0 sg13g2_inv_1
xfail3_load fail_addr3_next fail_addr3 vdd 0 sg13g2_inv_1

* SAVED NODES
.save v(vdd) v(clk) v(test) v(mem_en) v(mem_we) v(mem_a0) v(mem_a1) v(mem_a2) v(mem_a3) v(mem_d0)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(test_done) v(test_pass) v(fail_addr0) v(fail_addr1) v(fail_addr2) v(fail_addr3)

* As in the pattern deck: default reltol, a set maximum step and a uic start
* from the cells' .ic states.
.options reltol=1e-3
.tran 0.1n {stop_time} 0 0.2n uic
.control
run
write march.raw
.endc

.end
