sa_systematic: sense amplifier input offset from a slow differential ramp through kit resistors

* TIMING
* Decision k is made at the SAE edge at tfirst + k*tcycle. Decisions 0 and 1 see +-vsplit and give
* the SAE-to-Q delay of each polarity. The ramp then rises one vstep a cycle over nsweep decisions
* and falls back over nsweep more, a half step apart from the rising grid, so neither sweep decides
* on exactly 0 V and their mean has half a step of resolution.
* SAE is low for 1.5 ns, well under the macro's 10 ns, so no decision is helped by a longer reset.
.param tcycle=4n tsae=2.5n tfirst=2n tedge=50p
.param vsplit=0.05 vstep=0.5m nsweep=192
.param vcm={vdd - 0.06}
.param vrange={nsweep*vstep/2}
.param tup={tfirst + 2*tcycle}
.param ttop={tfirst + (nsweep + 1)*tcycle}
.param tdown={tfirst + (nsweep + 2)*tcycle}
.param tend={tfirst + (2*nsweep + 1)*tcycle}
.param tstop={tfirst + (2*nsweep + 2.5)*tcycle}
.param vlow={-vrange + 0.25*vstep}
.param vtop={vrange - 0.75*vstep}
.param vturn={vrange - 0.25*vstep}
.param vlast={-vrange + 0.75*vstep}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
vclock sae_source 0 pulse(0 {vdd} {tfirst - 0.1n} {tedge} {tedge} {tsae} {tcycle})
xsae_buffer sae sae_source vdd vss sg13g2_buf_1
xcw_sae sae vss cparasitic C=2f

* INPUT
* RBL and RBLB move in opposite directions about vcm, the mean bitline level at a 120 mV split.
vinput_p rbl_source 0 pwl(0 {vcm + vsplit/2}
+ {tfirst + 0.5*tcycle} {vcm + vsplit/2} {tfirst + 0.5*tcycle + tedge} {vcm - vsplit/2}
+ {tup - 0.5*tcycle} {vcm - vsplit/2} {tup - 0.5*tcycle + tedge} {vcm + vlow/2}
+ {tup} {vcm + vlow/2} {ttop} {vcm + vtop/2} {tdown} {vcm + vturn/2} {tend} {vcm + vlast/2})
vinput_n rblb_source 0 pwl(0 {vcm - vsplit/2}
+ {tfirst + 0.5*tcycle} {vcm - vsplit/2} {tfirst + 0.5*tcycle + tedge} {vcm + vsplit/2}
+ {tup - 0.5*tcycle} {vcm + vsplit/2} {tup - 0.5*tcycle + tedge} {vcm - vlow/2}
+ {tup} {vcm - vlow/2} {ttop} {vcm - vtop/2} {tdown} {vcm - vturn/2} {tend} {vcm - vlast/2})
xr_p rbl_source rbl vss rppd w=0.5e-6 l=1.8e-6 b=0
xr_n rblb_source rblb vss rppd w=0.5e-6 l=1.8e-6 b=0
xcw_rbl rbl vss cparasitic C=30f
xcw_rblb rblb vss cparasitic C=30f

* DEVICE UNDER TEST
xdut sae rbl rblb q vdd vss jacora_sense_amp
xcw_q q vss cparasitic C=2f
xload q_load q vdd vss sg13g2_inv_1

.ic v(xdut.latch)=0 v(xdut.latch_b)={vdd}

.tran 10p {tstop} 0 40p

.control
set num_threads=1
save v(vdd) v(sae) v(rbl) v(rblb) v(q)
run

* DELAY
let vhalf = v(vdd)[0]/2
meas tran delay_rise trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
meas tran delay_fall trig v(sae) val=$&vhalf rise=2 targ v(q) val=$&vhalf fall=1
let sae_to_q_rise_ns = delay_rise*1e9
let sae_to_q_fall_ns = delay_fall*1e9
echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"

* DECISIONS
set filetype=binary
write sa_offset.raw v(sae) v(rbl) v(rblb) v(q)
.endc
.end
