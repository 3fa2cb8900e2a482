jacora checkerboard pattern at 50 MHz

.include ../spice/jacora_macro.spice
.include ../spice/jacora_control.spice
.include ../spice/jacora_decoder.spice
.include ../spice/jacora_column.spice
.include ../spice/jacora_array_pattern.spice
.include ../build/spice/jacora_bitcell_load.spice
.include ../build/spice/pattern_stimulus.inc
.include ../build/spice/jacora_bist.spice

* ARRAY
* The macro takes a jacora_array. Here it is the pattern array, with real
* cells on word 15 and column 15 and load cells elsewhere.
.subckt jacora_array VDD VSS WWL0 RWL0 CD0 CDB0 WWL1 RWL1 CD1 CDB1 WWL2 RWL2 CD2 CDB2 WWL3 RWL3 CD3 CDB3 WWL4 RWL4 CD4 CDB4 WWL5 RWL5 CD5 CDB5 WWL6 RWL6 CD6 CDB6 WWL7 RWL7 CD7 CDB7 WWL8 RWL8 CD8 CDB8 WWL9 RWL9 CD9 CDB9 WWL10 RWL10 CD10 CDB10 WWL11 RWL11 CD11 CDB11 WWL12 RWL12 CD12 CDB12 WWL13 RWL13 CD13 CDB13 WWL14 RWL14 CD14 CDB14 WWL15 RWL15 CD15 CDB15 WBL0 WBLB0 RBL0 RBLB0 WBL1 WBLB1 RBL1 RBLB1 WBL2 WBLB2 RBL2 RBLB2 WBL3 WBLB3 RBL3 RBLB3 WBL4 WBLB4 RBL4 RBLB4 WBL5 WBLB5 RBL5 RBLB5 WBL6 WBLB6 RBL6 RBLB6 WBL7 WBLB7 RBL7 RBLB7 WBL8 WBLB8 RBL8 RBLB8 WBL9 WBLB9 RBL9 RBLB9 WBL10 WBLB10 RBL10 RBLB10 WBL11 WBLB11 RBL11 RBLB11 WBL12 WBLB12 RBL12 RBLB12 WBL13 WBLB13 RBL13 RBLB13 WBL14 WBLB14 RBL14 RBLB14 WBL15 WBLB15 RBL15 RBLB15
xpattern VDD VSS WWL0 RWL0 CD0 CDB0 WWL1 RWL1 CD1 CDB1 WWL2 RWL2 CD2 CDB2 WWL3 RWL3 CD3 CDB3 WWL4 RWL4 CD4 CDB4 WWL5 RWL5 CD5 CDB5 WWL6 RWL6 CD6 CDB6 WWL7 RWL7 CD7 CDB7 WWL8 RWL8 CD8 CDB8 WWL9 RWL9 CD9 CDB9 WWL10 RWL10 CD10 CDB10 WWL11 RWL11 CD11 CDB11 WWL12 RWL12 CD12 CDB12 WWL13 RWL13 CD13 CDB13 WWL14 RWL14 CD14 CDB14 WWL15 RWL15 CD15 CDB15 WBL0 WBLB0 RBL0 RBLB0 WBL1 WBLB1 RBL1 RBLB1 WBL2 WBLB2 RBL2 RBLB2 WBL3 WBLB3 RBL3 RBLB3 WBL4 WBLB4 RBL4 RBLB4 WBL5 WBLB5 RBL5 RBLB5 WBL6 WBLB6 RBL6 RBLB6 WBL7 WBLB7 RBL7 RBLB7 WBL8 WBLB8 RBL8 RBLB8 WBL9 WBLB9 RBL9 RBLB9 WBL10 WBLB10 RBL10 RBLB10 WBL11 WBLB11 RBL11 RBLB11 WBL12 WBLB12 RBL12 RBLB12 WBL13 WBLB13 RBL13 RBLB13 WBL14 WBLB14 RBL14 RBLB14 WBL15 WBLB15 RBL15 RBLB15 jacora_array_pattern
.ends jacora_array

* SUPPLY
vdd vdd 0 {vdd}

* INPUT DRIVERS
xclk_driver clk clk_source vdd 0 sg13g2_buf_4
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
* The synthesised March C- controller with TEST low, so the user pins reach
* the macro through its mux. Its registers are reset at the start.
vrst_source rst_n_source 0 pwl(0 0 5n 0 5.1n {vdd})
vtest_source test_source 0 0
xrst_driver rst_n rst_n_source vdd 0 sg13g2_buf_2
xtest_driver test test_source vdd 0 sg13g2_buf_2
xbist vdd 0 clk rst_n test en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mem_en mem_we mem_a0 mem_a1 mem_a2 mem_a3 mem_d0 mem_d1 mem_d2 mem_d3 mem_d4 mem_d5 mem_d6 mem_d7 mem_d8 mem_d9 mem_d10 mem_d11 mem_d12 mem_d13 mem_d14 mem_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 test_done test_pass fail_addr0 fail_addr1 fail_addr2 fail_addr3 jacora_bist

* MACRO
xmacro vdd 0 clk mem_en mem_we mem_a0 mem_a1 mem_a2 mem_a3 mem_d0 mem_d1 mem_d2 mem_d3 mem_d4 mem_d5 mem_d6 mem_d7 mem_d8 mem_d9 mem_d10 mem_d11 mem_d12 mem_d13 mem_d14 mem_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 jacora_macro

* OUTPUT LOADS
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

* RESULT LOADS
xdone_load test_done_next test_done vdd 0 sg13g2_inv_1
xpass_load test_pass_next test_pass vdd 0 sg13g2_inv_1
xfail0_load fail_addr0_next fail_addr0 vdd 0 sg13g2_inv_1
xfail1_load fail_addr1_next fail_addr1 vdd 0 sg13g2_inv_1
xfail2_load fail_addr2_next fail_addr2 vdd 0 sg13g2_inv_1
xfail3_load fail_addr3_next fail_addr3 vdd 0 sg13g2_inv_1

* SAVED NODES
.save v(clk) v(mem_a0) v(mem_we) v(test_done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xmacro.xarray.xpattern.xcell_15_0.q) v(xmacro.xarray.xpattern.xcell_15_0.nq) v(xmacro.xarray.xpattern.xcell_15_0.qc) v(xmacro.xarray.xpattern.xcell_15_0.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_1.q) v(xmacro.xarray.xpattern.xcell_15_1.nq) v(xmacro.xarray.xpattern.xcell_15_1.qc) v(xmacro.xarray.xpattern.xcell_15_1.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_2.q) v(xmacro.xarray.xpattern.xcell_15_2.nq) v(xmacro.xarray.xpattern.xcell_15_2.qc) v(xmacro.xarray.xpattern.xcell_15_2.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_3.q) v(xmacro.xarray.xpattern.xcell_15_3.nq) v(xmacro.xarray.xpattern.xcell_15_3.qc) v(xmacro.xarray.xpattern.xcell_15_3.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_4.q) v(xmacro.xarray.xpattern.xcell_15_4.nq) v(xmacro.xarray.xpattern.xcell_15_4.qc) v(xmacro.xarray.xpattern.xcell_15_4.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_5.q) v(xmacro.xarray.xpattern.xcell_15_5.nq) v(xmacro.xarray.xpattern.xcell_15_5.qc) v(xmacro.xarray.xpattern.xcell_15_5.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_6.q) v(xmacro.xarray.xpattern.xcell_15_6.nq) v(xmacro.xarray.xpattern.xcell_15_6.qc) v(xmacro.xarray.xpattern.xcell_15_6.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_7.q) v(xmacro.xarray.xpattern.xcell_15_7.nq) v(xmacro.xarray.xpattern.xcell_15_7.qc) v(xmacro.xarray.xpattern.xcell_15_7.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_8.q) v(xmacro.xarray.xpattern.xcell_15_8.nq) v(xmacro.xarray.xpattern.xcell_15_8.qc) v(xmacro.xarray.xpattern.xcell_15_8.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_9.q) v(xmacro.xarray.xpattern.xcell_15_9.nq) v(xmacro.xarray.xpattern.xcell_15_9.qc) v(xmacro.xarray.xpattern.xcell_15_9.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_10.q) v(xmacro.xarray.xpattern.xcell_15_10.nq) v(xmacro.xarray.xpattern.xcell_15_10.qc) v(xmacro.xarray.xpattern.xcell_15_10.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_11.q) v(xmacro.xarray.xpattern.xcell_15_11.nq) v(xmacro.xarray.xpattern.xcell_15_11.qc) v(xmacro.xarray.xpattern.xcell_15_11.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_12.q) v(xmacro.xarray.xpattern.xcell_15_12.nq) v(xmacro.xarray.xpattern.xcell_15_12.qc) v(xmacro.xarray.xpattern.xcell_15_12.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_13.q) v(xmacro.xarray.xpattern.xcell_15_13.nq) v(xmacro.xarray.xpattern.xcell_15_13.qc) v(xmacro.xarray.xpattern.xcell_15_13.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_14.q) v(xmacro.xarray.xpattern.xcell_15_14.nq) v(xmacro.xarray.xpattern.xcell_15_14.qc) v(xmacro.xarray.xpattern.xcell_15_14.nqc)
.save v(xmacro.xarray.xpattern.xcell_15_15.q) v(xmacro.xarray.xpattern.xcell_15_15.nq) v(xmacro.xarray.xpattern.xcell_15_15.qc) v(xmacro.xarray.xpattern.xcell_15_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_0_15.q) v(xmacro.xarray.xpattern.xcell_0_15.nq) v(xmacro.xarray.xpattern.xcell_0_15.qc) v(xmacro.xarray.xpattern.xcell_0_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_1_15.q) v(xmacro.xarray.xpattern.xcell_1_15.nq) v(xmacro.xarray.xpattern.xcell_1_15.qc) v(xmacro.xarray.xpattern.xcell_1_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_2_15.q) v(xmacro.xarray.xpattern.xcell_2_15.nq) v(xmacro.xarray.xpattern.xcell_2_15.qc) v(xmacro.xarray.xpattern.xcell_2_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_3_15.q) v(xmacro.xarray.xpattern.xcell_3_15.nq) v(xmacro.xarray.xpattern.xcell_3_15.qc) v(xmacro.xarray.xpattern.xcell_3_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_4_15.q) v(xmacro.xarray.xpattern.xcell_4_15.nq) v(xmacro.xarray.xpattern.xcell_4_15.qc) v(xmacro.xarray.xpattern.xcell_4_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_5_15.q) v(xmacro.xarray.xpattern.xcell_5_15.nq) v(xmacro.xarray.xpattern.xcell_5_15.qc) v(xmacro.xarray.xpattern.xcell_5_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_6_15.q) v(xmacro.xarray.xpattern.xcell_6_15.nq) v(xmacro.xarray.xpattern.xcell_6_15.qc) v(xmacro.xarray.xpattern.xcell_6_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_7_15.q) v(xmacro.xarray.xpattern.xcell_7_15.nq) v(xmacro.xarray.xpattern.xcell_7_15.qc) v(xmacro.xarray.xpattern.xcell_7_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_8_15.q) v(xmacro.xarray.xpattern.xcell_8_15.nq) v(xmacro.xarray.xpattern.xcell_8_15.qc) v(xmacro.xarray.xpattern.xcell_8_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_9_15.q) v(xmacro.xarray.xpattern.xcell_9_15.nq) v(xmacro.xarray.xpattern.xcell_9_15.qc) v(xmacro.xarray.xpattern.xcell_9_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_10_15.q) v(xmacro.xarray.xpattern.xcell_10_15.nq) v(xmacro.xarray.xpattern.xcell_10_15.qc) v(xmacro.xarray.xpattern.xcell_10_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_11_15.q) v(xmacro.xarray.xpattern.xcell_11_15.nq) v(xmacro.xarray.xpattern.xcell_11_15.qc) v(xmacro.xarray.xpattern.xcell_11_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_12_15.q) v(xmacro.xarray.xpattern.xcell_12_15.nq) v(xmacro.xarray.xpattern.xcell_12_15.qc) v(xmacro.xarray.xpattern.xcell_12_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_13_15.q) v(xmacro.xarray.xpattern.xcell_13_15.nq) v(xmacro.xarray.xpattern.xcell_13_15.qc) v(xmacro.xarray.xpattern.xcell_13_15.nqc)
.save v(xmacro.xarray.xpattern.xcell_14_15.q) v(xmacro.xarray.xpattern.xcell_14_15.nq) v(xmacro.xarray.xpattern.xcell_14_15.qc) v(xmacro.xarray.xpattern.xcell_14_15.nqc)

* The maximum step is set, so that the step count does not depend on the
* print step, and it is recorded as steps_per_cycle.

* The whole macro runs at ngspice's default reltol. At 1e-4 the pattern took
* 1.8 times the steps, and read access moved by 1 %.
* vntol is 10 uV, not 1 uV: at ss, 1.08 V and 105 C gear cut its step at an
* SAE edge until a quiet node held near 0 V failed the 1 uV test on rounding
* noise, and the run stopped with "timestep too small" (doc/failures.rst).
* The trapezoidal method left the read's Q edges unresolved (doc/cpu.rst).
* uic: the operating point of the whole macro took 10 minutes of gmin
* stepping at ss. The capacitors start uncharged, so the cells settle from
* their .ic in the first 10 ns, well before any access or window.
.options reltol=1e-3 vntol=1e-5 klu
.tran 0.1n {stop_time} 0 1n uic
.control
run
let steps_per_cycle = length(time) * 20e-9 / time[length(time) - 1]
echo "steps_per_cycle = $&steps_per_cycle"
linearize
write pattern.raw
.endc

.end
