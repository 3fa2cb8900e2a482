sa_read: sense amplifier read energy, delay and threshold with the read stacks of two cells on the extracted bitlines, no mismatch

.include sa_column.inc

.options klu
.tran 5p {tstop} 0 50p

.control
set num_threads=1
save v(sae) v(rbl) v(rblb) v(q) i(vdd_sense)
let vhalf = vdd_level/2

* TIMED READS
* A full read of each row, each from the opposite output, with an SAE pulse of 0.8 ns. The charge
* is taken over the whole run, so it includes the amplifier's reset after SAE falls.
alterparam sae_width=0.8n
alterparam level=1
alterparam latch_start=0
reset
run
meas tran delay_rise trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
meas tran charge_rise integ i(vdd_sense) from=0 to=$&run_end
let q_last = v(q)[length(v(q)) - 1]
set kept_delay_rise = "$&delay_rise"
set kept_charge_rise = "$&charge_rise"
set kept_q_rise = "$&q_last"
destroy all
setplot const
alterparam level=-1
alterparam latch_start=$&vdd_level
reset
run
meas tran delay_fall trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf fall=1
meas tran charge_fall integ i(vdd_sense) from=0 to=$&run_end
let q_last = v(q)[length(v(q)) - 1]
set kept_delay_fall = "$&delay_fall"
set kept_charge_fall = "$&charge_fall"
set kept_q_fall = "$&q_last"
destroy all
setplot const
let wrong_reads = 0
if $kept_q_rise < vhalf
  let wrong_reads = wrong_reads + 1
end
if $kept_q_fall > vhalf
  let wrong_reads = wrong_reads + 1
end
let read_energy_fj = -($kept_charge_rise + $kept_charge_fall)/2*vdd_level*1e15
let sae_to_q_rise_ns = $kept_delay_rise*1e9
let sae_to_q_fall_ns = $kept_delay_fall*1e9

.include sa_search.inc

* FIGURES
* With no mismatch the threshold is the systematic offset of the real bitlines. A failed search
* prints no figure, so that the row is not met.
if searched = 1
  let systematic_offset_mv = (threshold_from_zero + threshold_from_one)/2*1e3
  let systematic_hysteresis_mv = (threshold_from_zero - threshold_from_one)*1e3
  echo "wrong_reads = $&wrong_reads"
  echo "read_energy_fj = $&read_energy_fj"
  echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
  echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"
  echo "systematic_offset_mv = $&systematic_offset_mv"
  echo "systematic_hysteresis_mv = $&systematic_hysteresis_mv"
end
.endc
.end
