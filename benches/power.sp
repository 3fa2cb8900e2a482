jacora supply current, alternating write and read at 50 MHz

.include ../spice/jacora_macro_supplies.spice
.include ../spice/jacora_control.spice
.include ../spice/jacora_decoder.spice
.include ../spice/jacora_column.spice
.include ../spice/jacora_array.spice
.include ../build/spice/power_stimulus.inc

* SUPPLIES
* One source a block, for the breakdown. The bench drivers and output loads
* have their own supply, so that the block sources carry the macro's current alone.
vdd_control vdd_control 0 {vdd}
vdd_decoder vdd_decoder 0 {vdd}
vdd_precharge vdd_precharge 0 {vdd}
vdd_write vdd_write 0 {vdd}
vdd_sense vdd_sense 0 {vdd}
vdd_array vdd_array 0 {vdd}
vbench vbench 0 {vdd}

* INPUT DRIVERS
xclk_driver clk clk_source vbench 0 sg13g2_buf_4
xen_driver en en_source vbench 0 sg13g2_buf_2
xwe_driver we we_source vbench 0 sg13g2_buf_2
xa0_driver a0 a0_source vbench 0 sg13g2_buf_2
xa1_driver a1 a1_source vbench 0 sg13g2_buf_2
xa2_driver a2 a2_source vbench 0 sg13g2_buf_2
xa3_driver a3 a3_source vbench 0 sg13g2_buf_2
xd0_driver d0 d0_source vbench 0 sg13g2_buf_2
xd1_driver d1 d1_source vbench 0 sg13g2_buf_2
xd2_driver d2 d2_source vbench 0 sg13g2_buf_2
xd3_driver d3 d3_source vbench 0 sg13g2_buf_2
xd4_driver d4 d4_source vbench 0 sg13g2_buf_2
xd5_driver d5 d5_source vbench 0 sg13g2_buf_2
xd6_driver d6 d6_source vbench 0 sg13g2_buf_2
xd7_driver d7 d7_source vbench 0 sg13g2_buf_2
xd8_driver d8 d8_source vbench 0 sg13g2_buf_2
xd9_driver d9 d9_source vbench 0 sg13g2_buf_2
xd10_driver d10 d10_source vbench 0 sg13g2_buf_2
xd11_driver d11 d11_source vbench 0 sg13g2_buf_2
xd12_driver d12 d12_source vbench 0 sg13g2_buf_2
xd13_driver d13 d13_source vbench 0 sg13g2_buf_2
xd14_driver d14 d14_source vbench 0 sg13g2_buf_2
xd15_driver d15 d15_source vbench 0 sg13g2_buf_2

* MACRO
xmacro vdd_control vdd_decoder vdd_precharge vdd_write vdd_sense vdd_array 0 clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 jacora_macro_supplies

* OUTPUT LOADS
xq0_load q0_next q0 vbench 0 sg13g2_inv_2
xq1_load q1_next q1 vbench 0 sg13g2_inv_2
xq2_load q2_next q2 vbench 0 sg13g2_inv_2
xq3_load q3_next q3 vbench 0 sg13g2_inv_2
xq4_load q4_next q4 vbench 0 sg13g2_inv_2
xq5_load q5_next q5 vbench 0 sg13g2_inv_2
xq6_load q6_next q6 vbench 0 sg13g2_inv_2
xq7_load q7_next q7 vbench 0 sg13g2_inv_2
xq8_load q8_next q8 vbench 0 sg13g2_inv_2
xq9_load q9_next q9 vbench 0 sg13g2_inv_2
xq10_load q10_next q10 vbench 0 sg13g2_inv_2
xq11_load q11_next q11 vbench 0 sg13g2_inv_2
xq12_load q12_next q12 vbench 0 sg13g2_inv_2
xq13_load q13_next q13 vbench 0 sg13g2_inv_2
xq14_load q14_next q14 vbench 0 sg13g2_inv_2
xq15_load q15_next q15 vbench 0 sg13g2_inv_2

* SAVED NODES
.save i(vdd_control) i(vdd_decoder) i(vdd_precharge) i(vdd_write) i(vdd_sense) i(vdd_array)
.save v(xmacro.xarray.xcell_0_0.q) v(xmacro.xarray.xcell_0_0.nq) v(xmacro.xarray.xcell_0_1.q) v(xmacro.xarray.xcell_0_1.nq) v(xmacro.xarray.xcell_0_2.q) v(xmacro.xarray.xcell_0_2.nq) v(xmacro.xarray.xcell_0_3.q) v(xmacro.xarray.xcell_0_3.nq) v(xmacro.xarray.xcell_0_4.q) v(xmacro.xarray.xcell_0_4.nq) v(xmacro.xarray.xcell_0_5.q) v(xmacro.xarray.xcell_0_5.nq) v(xmacro.xarray.xcell_0_6.q) v(xmacro.xarray.xcell_0_6.nq) v(xmacro.xarray.xcell_0_7.q) v(xmacro.xarray.xcell_0_7.nq) v(xmacro.xarray.xcell_0_8.q) v(xmacro.xarray.xcell_0_8.nq) v(xmacro.xarray.xcell_0_9.q) v(xmacro.xarray.xcell_0_9.nq) v(xmacro.xarray.xcell_0_10.q) v(xmacro.xarray.xcell_0_10.nq) v(xmacro.xarray.xcell_0_11.q) v(xmacro.xarray.xcell_0_11.nq) v(xmacro.xarray.xcell_0_12.q) v(xmacro.xarray.xcell_0_12.nq) v(xmacro.xarray.xcell_0_13.q) v(xmacro.xarray.xcell_0_13.nq) v(xmacro.xarray.xcell_0_14.q) v(xmacro.xarray.xcell_0_14.nq) v(xmacro.xarray.xcell_0_15.q) v(xmacro.xarray.xcell_0_15.nq)
.save v(xmacro.xarray.xcell_1_0.q) v(xmacro.xarray.xcell_1_0.nq) v(xmacro.xarray.xcell_1_1.q) v(xmacro.xarray.xcell_1_1.nq) v(xmacro.xarray.xcell_1_2.q) v(xmacro.xarray.xcell_1_2.nq) v(xmacro.xarray.xcell_1_3.q) v(xmacro.xarray.xcell_1_3.nq) v(xmacro.xarray.xcell_1_4.q) v(xmacro.xarray.xcell_1_4.nq) v(xmacro.xarray.xcell_1_5.q) v(xmacro.xarray.xcell_1_5.nq) v(xmacro.xarray.xcell_1_6.q) v(xmacro.xarray.xcell_1_6.nq) v(xmacro.xarray.xcell_1_7.q) v(xmacro.xarray.xcell_1_7.nq) v(xmacro.xarray.xcell_1_8.q) v(xmacro.xarray.xcell_1_8.nq) v(xmacro.xarray.xcell_1_9.q) v(xmacro.xarray.xcell_1_9.nq) v(xmacro.xarray.xcell_1_10.q) v(xmacro.xarray.xcell_1_10.nq) v(xmacro.xarray.xcell_1_11.q) v(xmacro.xarray.xcell_1_11.nq) v(xmacro.xarray.xcell_1_12.q) v(xmacro.xarray.xcell_1_12.nq) v(xmacro.xarray.xcell_1_13.q) v(xmacro.xarray.xcell_1_13.nq) v(xmacro.xarray.xcell_1_14.q) v(xmacro.xarray.xcell_1_14.nq) v(xmacro.xarray.xcell_1_15.q) v(xmacro.xarray.xcell_1_15.nq)
.save v(xmacro.xarray.xcell_2_0.q) v(xmacro.xarray.xcell_2_0.nq) v(xmacro.xarray.xcell_2_1.q) v(xmacro.xarray.xcell_2_1.nq) v(xmacro.xarray.xcell_2_2.q) v(xmacro.xarray.xcell_2_2.nq) v(xmacro.xarray.xcell_2_3.q) v(xmacro.xarray.xcell_2_3.nq) v(xmacro.xarray.xcell_2_4.q) v(xmacro.xarray.xcell_2_4.nq) v(xmacro.xarray.xcell_2_5.q) v(xmacro.xarray.xcell_2_5.nq) v(xmacro.xarray.xcell_2_6.q) v(xmacro.xarray.xcell_2_6.nq) v(xmacro.xarray.xcell_2_7.q) v(xmacro.xarray.xcell_2_7.nq) v(xmacro.xarray.xcell_2_8.q) v(xmacro.xarray.xcell_2_8.nq) v(xmacro.xarray.xcell_2_9.q) v(xmacro.xarray.xcell_2_9.nq) v(xmacro.xarray.xcell_2_10.q) v(xmacro.xarray.xcell_2_10.nq) v(xmacro.xarray.xcell_2_11.q) v(xmacro.xarray.xcell_2_11.nq) v(xmacro.xarray.xcell_2_12.q) v(xmacro.xarray.xcell_2_12.nq) v(xmacro.xarray.xcell_2_13.q) v(xmacro.xarray.xcell_2_13.nq) v(xmacro.xarray.xcell_2_14.q) v(xmacro.xarray.xcell_2_14.nq) v(xmacro.xarray.xcell_2_15.q) v(xmacro.xarray.xcell_2_15.nq)
.save v(xmacro.xarray.xcell_3_0.q) v(xmacro.xarray.xcell_3_0.nq) v(xmacro.xarray.xcell_3_1.q) v(xmacro.xarray.xcell_3_1.nq) v(xmacro.xarray.xcell_3_2.q) v(xmacro.xarray.xcell_3_2.nq) v(xmacro.xarray.xcell_3_3.q) v(xmacro.xarray.xcell_3_3.nq) v(xmacro.xarray.xcell_3_4.q) v(xmacro.xarray.xcell_3_4.nq) v(xmacro.xarray.xcell_3_5.q) v(xmacro.xarray.xcell_3_5.nq) v(xmacro.xarray.xcell_3_6.q) v(xmacro.xarray.xcell_3_6.nq) v(xmacro.xarray.xcell_3_7.q) v(xmacro.xarray.xcell_3_7.nq) v(xmacro.xarray.xcell_3_8.q) v(xmacro.xarray.xcell_3_8.nq) v(xmacro.xarray.xcell_3_9.q) v(xmacro.xarray.xcell_3_9.nq) v(xmacro.xarray.xcell_3_10.q) v(xmacro.xarray.xcell_3_10.nq) v(xmacro.xarray.xcell_3_11.q) v(xmacro.xarray.xcell_3_11.nq) v(xmacro.xarray.xcell_3_12.q) v(xmacro.xarray.xcell_3_12.nq) v(xmacro.xarray.xcell_3_13.q) v(xmacro.xarray.xcell_3_13.nq) v(xmacro.xarray.xcell_3_14.q) v(xmacro.xarray.xcell_3_14.nq) v(xmacro.xarray.xcell_3_15.q) v(xmacro.xarray.xcell_3_15.nq)
.save v(xmacro.xarray.xcell_4_0.q) v(xmacro.xarray.xcell_4_0.nq) v(xmacro.xarray.xcell_4_1.q) v(xmacro.xarray.xcell_4_1.nq) v(xmacro.xarray.xcell_4_2.q) v(xmacro.xarray.xcell_4_2.nq) v(xmacro.xarray.xcell_4_3.q) v(xmacro.xarray.xcell_4_3.nq) v(xmacro.xarray.xcell_4_4.q) v(xmacro.xarray.xcell_4_4.nq) v(xmacro.xarray.xcell_4_5.q) v(xmacro.xarray.xcell_4_5.nq) v(xmacro.xarray.xcell_4_6.q) v(xmacro.xarray.xcell_4_6.nq) v(xmacro.xarray.xcell_4_7.q) v(xmacro.xarray.xcell_4_7.nq) v(xmacro.xarray.xcell_4_8.q) v(xmacro.xarray.xcell_4_8.nq) v(xmacro.xarray.xcell_4_9.q) v(xmacro.xarray.xcell_4_9.nq) v(xmacro.xarray.xcell_4_10.q) v(xmacro.xarray.xcell_4_10.nq) v(xmacro.xarray.xcell_4_11.q) v(xmacro.xarray.xcell_4_11.nq) v(xmacro.xarray.xcell_4_12.q) v(xmacro.xarray.xcell_4_12.nq) v(xmacro.xarray.xcell_4_13.q) v(xmacro.xarray.xcell_4_13.nq) v(xmacro.xarray.xcell_4_14.q) v(xmacro.xarray.xcell_4_14.nq) v(xmacro.xarray.xcell_4_15.q) v(xmacro.xarray.xcell_4_15.nq)
.save v(xmacro.xarray.xcell_5_0.q) v(xmacro.xarray.xcell_5_0.nq) v(xmacro.xarray.xcell_5_1.q) v(xmacro.xarray.xcell_5_1.nq) v(xmacro.xarray.xcell_5_2.q) v(xmacro.xarray.xcell_5_2.nq) v(xmacro.xarray.xcell_5_3.q) v(xmacro.xarray.xcell_5_3.nq) v(xmacro.xarray.xcell_5_4.q) v(xmacro.xarray.xcell_5_4.nq) v(xmacro.xarray.xcell_5_5.q) v(xmacro.xarray.xcell_5_5.nq) v(xmacro.xarray.xcell_5_6.q) v(xmacro.xarray.xcell_5_6.nq) v(xmacro.xarray.xcell_5_7.q) v(xmacro.xarray.xcell_5_7.nq) v(xmacro.xarray.xcell_5_8.q) v(xmacro.xarray.xcell_5_8.nq) v(xmacro.xarray.xcell_5_9.q) v(xmacro.xarray.xcell_5_9.nq) v(xmacro.xarray.xcell_5_10.q) v(xmacro.xarray.xcell_5_10.nq) v(xmacro.xarray.xcell_5_11.q) v(xmacro.xarray.xcell_5_11.nq) v(xmacro.xarray.xcell_5_12.q) v(xmacro.xarray.xcell_5_12.nq) v(xmacro.xarray.xcell_5_13.q) v(xmacro.xarray.xcell_5_13.nq) v(xmacro.xarray.xcell_5_14.q) v(xmacro.xarray.xcell_5_14.nq) v(xmacro.xarray.xcell_5_15.q) v(xmacro.xarray.xcell_5_15.nq)
.save v(xmacro.xarray.xcell_6_0.q) v(xmacro.xarray.xcell_6_0.nq) v(xmacro.xarray.xcell_6_1.q) v(xmacro.xarray.xcell_6_1.nq) v(xmacro.xarray.xcell_6_2.q) v(xmacro.xarray.xcell_6_2.nq) v(xmacro.xarray.xcell_6_3.q) v(xmacro.xarray.xcell_6_3.nq) v(xmacro.xarray.xcell_6_4.q) v(xmacro.xarray.xcell_6_4.nq) v(xmacro.xarray.xcell_6_5.q) v(xmacro.xarray.xcell_6_5.nq) v(xmacro.xarray.xcell_6_6.q) v(xmacro.xarray.xcell_6_6.nq) v(xmacro.xarray.xcell_6_7.q) v(xmacro.xarray.xcell_6_7.nq) v(xmacro.xarray.xcell_6_8.q) v(xmacro.xarray.xcell_6_8.nq) v(xmacro.xarray.xcell_6_9.q) v(xmacro.xarray.xcell_6_9.nq) v(xmacro.xarray.xcell_6_10.q) v(xmacro.xarray.xcell_6_10.nq) v(xmacro.xarray.xcell_6_11.q) v(xmacro.xarray.xcell_6_11.nq) v(xmacro.xarray.xcell_6_12.q) v(xmacro.xarray.xcell_6_12.nq) v(xmacro.xarray.xcell_6_13.q) v(xmacro.xarray.xcell_6_13.nq) v(xmacro.xarray.xcell_6_14.q) v(xmacro.xarray.xcell_6_14.nq) v(xmacro.xarray.xcell_6_15.q) v(xmacro.xarray.xcell_6_15.nq)
.save v(xmacro.xarray.xcell_7_0.q) v(xmacro.xarray.xcell_7_0.nq) v(xmacro.xarray.xcell_7_1.q) v(xmacro.xarray.xcell_7_1.nq) v(xmacro.xarray.xcell_7_2.q) v(xmacro.xarray.xcell_7_2.nq) v(xmacro.xarray.xcell_7_3.q) v(xmacro.xarray.xcell_7_3.nq) v(xmacro.xarray.xcell_7_4.q) v(xmacro.xarray.xcell_7_4.nq) v(xmacro.xarray.xcell_7_5.q) v(xmacro.xarray.xcell_7_5.nq) v(xmacro.xarray.xcell_7_6.q) v(xmacro.xarray.xcell_7_6.nq) v(xmacro.xarray.xcell_7_7.q) v(xmacro.xarray.xcell_7_7.nq) v(xmacro.xarray.xcell_7_8.q) v(xmacro.xarray.xcell_7_8.nq) v(xmacro.xarray.xcell_7_9.q) v(xmacro.xarray.xcell_7_9.nq) v(xmacro.xarray.xcell_7_10.q) v(xmacro.xarray.xcell_7_10.nq) v(xmacro.xarray.xcell_7_11.q) v(xmacro.xarray.xcell_7_11.nq) v(xmacro.xarray.xcell_7_12.q) v(xmacro.xarray.xcell_7_12.nq) v(xmacro.xarray.xcell_7_13.q) v(xmacro.xarray.xcell_7_13.nq) v(xmacro.xarray.xcell_7_14.q) v(xmacro.xarray.xcell_7_14.nq) v(xmacro.xarray.xcell_7_15.q) v(xmacro.xarray.xcell_7_15.nq)
.save v(xmacro.xarray.xcell_8_0.q) v(xmacro.xarray.xcell_8_0.nq) v(xmacro.xarray.xcell_8_1.q) v(xmacro.xarray.xcell_8_1.nq) v(xmacro.xarray.xcell_8_2.q) v(xmacro.xarray.xcell_8_2.nq) v(xmacro.xarray.xcell_8_3.q) v(xmacro.xarray.xcell_8_3.nq) v(xmacro.xarray.xcell_8_4.q) v(xmacro.xarray.xcell_8_4.nq) v(xmacro.xarray.xcell_8_5.q) v(xmacro.xarray.xcell_8_5.nq) v(xmacro.xarray.xcell_8_6.q) v(xmacro.xarray.xcell_8_6.nq) v(xmacro.xarray.xcell_8_7.q) v(xmacro.xarray.xcell_8_7.nq) v(xmacro.xarray.xcell_8_8.q) v(xmacro.xarray.xcell_8_8.nq) v(xmacro.xarray.xcell_8_9.q) v(xmacro.xarray.xcell_8_9.nq) v(xmacro.xarray.xcell_8_10.q) v(xmacro.xarray.xcell_8_10.nq) v(xmacro.xarray.xcell_8_11.q) v(xmacro.xarray.xcell_8_11.nq) v(xmacro.xarray.xcell_8_12.q) v(xmacro.xarray.xcell_8_12.nq) v(xmacro.xarray.xcell_8_13.q) v(xmacro.xarray.xcell_8_13.nq) v(xmacro.xarray.xcell_8_14.q) v(xmacro.xarray.xcell_8_14.nq) v(xmacro.xarray.xcell_8_15.q) v(xmacro.xarray.xcell_8_15.nq)
.save v(xmacro.xarray.xcell_9_0.q) v(xmacro.xarray.xcell_9_0.nq) v(xmacro.xarray.xcell_9_1.q) v(xmacro.xarray.xcell_9_1.nq) v(xmacro.xarray.xcell_9_2.q) v(xmacro.xarray.xcell_9_2.nq) v(xmacro.xarray.xcell_9_3.q) v(xmacro.xarray.xcell_9_3.nq) v(xmacro.xarray.xcell_9_4.q) v(xmacro.xarray.xcell_9_4.nq) v(xmacro.xarray.xcell_9_5.q) v(xmacro.xarray.xcell_9_5.nq) v(xmacro.xarray.xcell_9_6.q) v(xmacro.xarray.xcell_9_6.nq) v(xmacro.xarray.xcell_9_7.q) v(xmacro.xarray.xcell_9_7.nq) v(xmacro.xarray.xcell_9_8.q) v(xmacro.xarray.xcell_9_8.nq) v(xmacro.xarray.xcell_9_9.q) v(xmacro.xarray.xcell_9_9.nq) v(xmacro.xarray.xcell_9_10.q) v(xmacro.xarray.xcell_9_10.nq) v(xmacro.xarray.xcell_9_11.q) v(xmacro.xarray.xcell_9_11.nq) v(xmacro.xarray.xcell_9_12.q) v(xmacro.xarray.xcell_9_12.nq) v(xmacro.xarray.xcell_9_13.q) v(xmacro.xarray.xcell_9_13.nq) v(xmacro.xarray.xcell_9_14.q) v(xmacro.xarray.xcell_9_14.nq) v(xmacro.xarray.xcell_9_15.q) v(xmacro.xarray.xcell_9_15.nq)
.save v(xmacro.xarray.xcell_10_0.q) v(xmacro.xarray.xcell_10_0.nq) v(xmacro.xarray.xcell_10_1.q) v(xmacro.xarray.xcell_10_1.nq) v(xmacro.xarray.xcell_10_2.q) v(xmacro.xarray.xcell_10_2.nq) v(xmacro.xarray.xcell_10_3.q) v(xmacro.xarray.xcell_10_3.nq) v(xmacro.xarray.xcell_10_4.q) v(xmacro.xarray.xcell_10_4.nq) v(xmacro.xarray.xcell_10_5.q) v(xmacro.xarray.xcell_10_5.nq) v(xmacro.xarray.xcell_10_6.q) v(xmacro.xarray.xcell_10_6.nq) v(xmacro.xarray.xcell_10_7.q) v(xmacro.xarray.xcell_10_7.nq) v(xmacro.xarray.xcell_10_8.q) v(xmacro.xarray.xcell_10_8.nq) v(xmacro.xarray.xcell_10_9.q) v(xmacro.xarray.xcell_10_9.nq) v(xmacro.xarray.xcell_10_10.q) v(xmacro.xarray.xcell_10_10.nq) v(xmacro.xarray.xcell_10_11.q) v(xmacro.xarray.xcell_10_11.nq) v(xmacro.xarray.xcell_10_12.q) v(xmacro.xarray.xcell_10_12.nq) v(xmacro.xarray.xcell_10_13.q) v(xmacro.xarray.xcell_10_13.nq) v(xmacro.xarray.xcell_10_14.q) v(xmacro.xarray.xcell_10_14.nq) v(xmacro.xarray.xcell_10_15.q) v(xmacro.xarray.xcell_10_15.nq)
.save v(xmacro.xarray.xcell_11_0.q) v(xmacro.xarray.xcell_11_0.nq) v(xmacro.xarray.xcell_11_1.q) v(xmacro.xarray.xcell_11_1.nq) v(xmacro.xarray.xcell_11_2.q) v(xmacro.xarray.xcell_11_2.nq) v(xmacro.xarray.xcell_11_3.q) v(xmacro.xarray.xcell_11_3.nq) v(xmacro.xarray.xcell_11_4.q) v(xmacro.xarray.xcell_11_4.nq) v(xmacro.xarray.xcell_11_5.q) v(xmacro.xarray.xcell_11_5.nq) v(xmacro.xarray.xcell_11_6.q) v(xmacro.xarray.xcell_11_6.nq) v(xmacro.xarray.xcell_11_7.q) v(xmacro.xarray.xcell_11_7.nq) v(xmacro.xarray.xcell_11_8.q) v(xmacro.xarray.xcell_11_8.nq) v(xmacro.xarray.xcell_11_9.q) v(xmacro.xarray.xcell_11_9.nq) v(xmacro.xarray.xcell_11_10.q) v(xmacro.xarray.xcell_11_10.nq) v(xmacro.xarray.xcell_11_11.q) v(xmacro.xarray.xcell_11_11.nq) v(xmacro.xarray.xcell_11_12.q) v(xmacro.xarray.xcell_11_12.nq) v(xmacro.xarray.xcell_11_13.q) v(xmacro.xarray.xcell_11_13.nq) v(xmacro.xarray.xcell_11_14.q) v(xmacro.xarray.xcell_11_14.nq) v(xmacro.xarray.xcell_11_15.q) v(xmacro.xarray.xcell_11_15.nq)
.save v(xmacro.xarray.xcell_12_0.q) v(xmacro.xarray.xcell_12_0.nq) v(xmacro.xarray.xcell_12_1.q) v(xmacro.xarray.xcell_12_1.nq) v(xmacro.xarray.xcell_12_2.q) v(xmacro.xarray.xcell_12_2.nq) v(xmacro.xarray.xcell_12_3.q) v(xmacro.xarray.xcell_12_3.nq) v(xmacro.xarray.xcell_12_4.q) v(xmacro.xarray.xcell_12_4.nq) v(xmacro.xarray.xcell_12_5.q) v(xmacro.xarray.xcell_12_5.nq) v(xmacro.xarray.xcell_12_6.q) v(xmacro.xarray.xcell_12_6.nq) v(xmacro.xarray.xcell_12_7.q) v(xmacro.xarray.xcell_12_7.nq) v(xmacro.xarray.xcell_12_8.q) v(xmacro.xarray.xcell_12_8.nq) v(xmacro.xarray.xcell_12_9.q) v(xmacro.xarray.xcell_12_9.nq) v(xmacro.xarray.xcell_12_10.q) v(xmacro.xarray.xcell_12_10.nq) v(xmacro.xarray.xcell_12_11.q) v(xmacro.xarray.xcell_12_11.nq) v(xmacro.xarray.xcell_12_12.q) v(xmacro.xarray.xcell_12_12.nq) v(xmacro.xarray.xcell_12_13.q) v(xmacro.xarray.xcell_12_13.nq) v(xmacro.xarray.xcell_12_14.q) v(xmacro.xarray.xcell_12_14.nq) v(xmacro.xarray.xcell_12_15.q) v(xmacro.xarray.xcell_12_15.nq)
.save v(xmacro.xarray.xcell_13_0.q) v(xmacro.xarray.xcell_13_0.nq) v(xmacro.xarray.xcell_13_1.q) v(xmacro.xarray.xcell_13_1.nq) v(xmacro.xarray.xcell_13_2.q) v(xmacro.xarray.xcell_13_2.nq) v(xmacro.xarray.xcell_13_3.q) v(xmacro.xarray.xcell_13_3.nq) v(xmacro.xarray.xcell_13_4.q) v(xmacro.xarray.xcell_13_4.nq) v(xmacro.xarray.xcell_13_5.q) v(xmacro.xarray.xcell_13_5.nq) v(xmacro.xarray.xcell_13_6.q) v(xmacro.xarray.xcell_13_6.nq) v(xmacro.xarray.xcell_13_7.q) v(xmacro.xarray.xcell_13_7.nq) v(xmacro.xarray.xcell_13_8.q) v(xmacro.xarray.xcell_13_8.nq) v(xmacro.xarray.xcell_13_9.q) v(xmacro.xarray.xcell_13_9.nq) v(xmacro.xarray.xcell_13_10.q) v(xmacro.xarray.xcell_13_10.nq) v(xmacro.xarray.xcell_13_11.q) v(xmacro.xarray.xcell_13_11.nq) v(xmacro.xarray.xcell_13_12.q) v(xmacro.xarray.xcell_13_12.nq) v(xmacro.xarray.xcell_13_13.q) v(xmacro.xarray.xcell_13_13.nq) v(xmacro.xarray.xcell_13_14.q) v(xmacro.xarray.xcell_13_14.nq) v(xmacro.xarray.xcell_13_15.q) v(xmacro.xarray.xcell_13_15.nq)
.save v(xmacro.xarray.xcell_14_0.q) v(xmacro.xarray.xcell_14_0.nq) v(xmacro.xarray.xcell_14_1.q) v(xmacro.xarray.xcell_14_1.nq) v(xmacro.xarray.xcell_14_2.q) v(xmacro.xarray.xcell_14_2.nq) v(xmacro.xarray.xcell_14_3.q) v(xmacro.xarray.xcell_14_3.nq) v(xmacro.xarray.xcell_14_4.q) v(xmacro.xarray.xcell_14_4.nq) v(xmacro.xarray.xcell_14_5.q) v(xmacro.xarray.xcell_14_5.nq) v(xmacro.xarray.xcell_14_6.q) v(xmacro.xarray.xcell_14_6.nq) v(xmacro.xarray.xcell_14_7.q) v(xmacro.xarray.xcell_14_7.nq) v(xmacro.xarray.xcell_14_8.q) v(xmacro.xarray.xcell_14_8.nq) v(xmacro.xarray.xcell_14_9.q) v(xmacro.xarray.xcell_14_9.nq) v(xmacro.xarray.xcell_14_10.q) v(xmacro.xarray.xcell_14_10.nq) v(xmacro.xarray.xcell_14_11.q) v(xmacro.xarray.xcell_14_11.nq) v(xmacro.xarray.xcell_14_12.q) v(xmacro.xarray.xcell_14_12.nq) v(xmacro.xarray.xcell_14_13.q) v(xmacro.xarray.xcell_14_13.nq) v(xmacro.xarray.xcell_14_14.q) v(xmacro.xarray.xcell_14_14.nq) v(xmacro.xarray.xcell_14_15.q) v(xmacro.xarray.xcell_14_15.nq)
.save v(xmacro.xarray.xcell_15_0.q) v(xmacro.xarray.xcell_15_0.nq) v(xmacro.xarray.xcell_15_1.q) v(xmacro.xarray.xcell_15_1.nq) v(xmacro.xarray.xcell_15_2.q) v(xmacro.xarray.xcell_15_2.nq) v(xmacro.xarray.xcell_15_3.q) v(xmacro.xarray.xcell_15_3.nq) v(xmacro.xarray.xcell_15_4.q) v(xmacro.xarray.xcell_15_4.nq) v(xmacro.xarray.xcell_15_5.q) v(xmacro.xarray.xcell_15_5.nq) v(xmacro.xarray.xcell_15_6.q) v(xmacro.xarray.xcell_15_6.nq) v(xmacro.xarray.xcell_15_7.q) v(xmacro.xarray.xcell_15_7.nq) v(xmacro.xarray.xcell_15_8.q) v(xmacro.xarray.xcell_15_8.nq) v(xmacro.xarray.xcell_15_9.q) v(xmacro.xarray.xcell_15_9.nq) v(xmacro.xarray.xcell_15_10.q) v(xmacro.xarray.xcell_15_10.nq) v(xmacro.xarray.xcell_15_11.q) v(xmacro.xarray.xcell_15_11.nq) v(xmacro.xarray.xcell_15_12.q) v(xmacro.xarray.xcell_15_12.nq) v(xmacro.xarray.xcell_15_13.q) v(xmacro.xarray.xcell_15_13.nq) v(xmacro.xarray.xcell_15_14.q) v(xmacro.xarray.xcell_15_14.nq) v(xmacro.xarray.xcell_15_15.q) v(xmacro.xarray.xcell_15_15.nq)


* The whole macro runs at ngspice's default reltol. At 1e-4 the pattern took
* 1.8 times the steps, and read access moved by 1 %.
* uic: the operating point of the whole macro took 10 minutes of gmin
* stepping at ss. The capacitors start uncharged, so the cells settle from
* their .ic in the first 10 ns, well before any access or window.
.options reltol=1e-3 klu
.tran 0.1n {stop_time} 0 0.2n uic
.control
run
write supply.raw
.endc

.end
