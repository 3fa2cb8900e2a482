sa_offset: sense amplifier input offset from a stepped differential input

* SWEEP
* Two clocks at +-vsplit give the SAE-to-Q delay, then the input steps up through the range and back
* down. The two sweeps sit a half step apart and neither grid holds 0 V, so no decision is ever made
* on equal inputs.
.param tcycle=2n tsae=0.8n tfirst=2n
.param vsplit=0.05 vstep=1m nsweep=80 vcm={vdd}
.param vrange={nsweep*vstep/2}
.param tstop={tfirst + (2 + 2*nsweep + 1)*tcycle}
.func vdiff(k) {k < 0.5 ? vsplit : k < 1.5 ? -vsplit :
+ k < 1.5 + nsweep ? -vrange + (k - 2 + 0.25)*vstep :
+ k < 1.5 + 2*nsweep ? vrange - (k - 2 - nsweep + 0.25)*vstep : vrange - (nsweep - 1 + 0.25)*vstep}
.func cycle(t) {floor((t - tfirst + 0.5*tcycle)/tcycle)}
.func edge(t) {min(max(((t - tfirst + 0.5*tcycle)/tcycle - cycle(t))/0.05, 0), 1)}
.func vin(t) {vdiff(cycle(t) - 1) + (vdiff(cycle(t)) - vdiff(cycle(t) - 1))*edge(t)}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
vclock sae_source 0 pulse(0 {vdd} {tfirst} 50p 50p {tsae} {tcycle})
xsae_buffer sae sae_source vdd vss sg13g2_buf_1
xcw_sae sae vss cparasitic C=2f

* INPUT
* Each input steps in 0.05 tcycle, half a cycle before its decision, and settles through 1 kOhm
* of rppd into the bitline load.
binput_p rbl_source 0 v={vcm + vin(time)/2}
binput_n rblb_source 0 v={vcm - vin(time)/2}
xr_p rbl_source rbl vss rppd w=0.5e-6 l=1.8e-6 b=0 m=1
xr_n rblb_source rblb vss rppd w=0.5e-6 l=1.8e-6 b=0 m=1
xcw_rbl rbl vss cparasitic C=30f
xcw_rblb rblb vss cparasitic C=30f
vpre_b pre_b 0 {vdd}
xprecharge pre_b rbl rblb vdd jacora_precharge

* DEVICE UNDER TEST
xdut sae rbl rblb q vdd vss jacora_sense_amp
xcw_q q vss cparasitic C=5f
xload q_load q vdd vss sg13g2_inv_1

.ic v(xdut.latch)=0 v(xdut.latch_b)={vdd}

.tran 10p {tstop}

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
