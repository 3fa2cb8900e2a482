Replica chain delay from START to SAE and CD_END
* SUPPLY
vdd vdd 0 {vdd}

* START
* START comes from a kit gate in the control and rises with each access.
vstart start_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
xbstart start start_src vdd 0 sg13g2_inv_1

* CHAIN AND ITS LOADS
* SAE feeds the read-enable gate and CD_END the CDEN gate, as in the control.
xdut start sae cd_end vdd 0 jacora_replica_chain
xsaeg sae_n sae vdd vdd 0 sg13g2_nand2_1
xcdg cden_n vdd cd_end vdd 0 sg13g2_nor2_1

.save v(start) v(sae) v(cd_end)
.tran 5p 11n

* MEASURES
.meas tran sae_rise WHEN v(sae)={vdd/2} RISE=1
.meas tran start_rise WHEN v(start)={vdd/2} RISE=1
.meas tran sae_fall WHEN v(sae)={vdd/2} FALL=1
.meas tran start_fall WHEN v(start)={vdd/2} FALL=1
.meas tran cd_end_rise WHEN v(cd_end)={vdd/2} RISE=1
.meas tran sae_ns PARAM='1e9*(sae_rise - start_rise)'
.meas tran sae_fall_ns PARAM='1e9*(sae_fall - start_fall)'
.meas tran cd_end_ns PARAM='1e9*(cd_end_rise - start_rise)'
.end
