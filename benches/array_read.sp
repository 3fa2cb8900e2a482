Read bitline discharge of the extracted array through its farthest cell
.include ../build/spice/array_read_stimulus.inc

* SUPPLY AND IDLE LEVELS
vdd vdd 0 {vdd}
vlow low 0 0

* READ OF WORD 15, COLUMN 15
* The row drivers sit at the left edge and the column periphery at the bottom,
* so cell 15,15 at the top right corner is the farthest from both.
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd})
vrwl rwl_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
xbpre pre_b pre_src vdd 0 sg13g2_buf_2
xbrwl rwl15 rwl_src vdd 0 sg13g2_buf_4
xprbl rbl15 pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xprblb rblb15 pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* The sense amplifier's input pair loads each read bitline.
xsarbl 0 rbl15 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsarblb 0 rblb15 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.ic v(rbl15)={vdd} v(rblb15)={vdd}
.save v(rwl15) v(rbl15) v(rblb15) v(pre_b)
.tran 50p 1.8n uic

* MEASURES
* Cell 15,15 holds a zero, so RBL falls and RBLB stays precharged.
.meas tran rwl_rise WHEN v(rwl15)={vdd/2} RISE=1
.meas tran rbl_drop WHEN v(rbl15)={vdd - 0.1} FALL=1
.meas tran split_v FIND par('v(rblb15)-v(rbl15)') AT=1.6n
.meas tran discharge_ps PARAM='1e12*(rbl_drop - rwl_rise)'
.meas tran split_mv PARAM='1e3*split_v'
.end
