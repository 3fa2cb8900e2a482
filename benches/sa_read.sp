sa_read: sense amplifier read energy, delay and threshold with the read stacks of two cells on the extracted bitlines, no mismatch

.include sa_column.inc

.options klu
.tran 5p {tstop} 0 20p

.control
set num_threads=1
save v(sae) v(rbl) v(rblb) v(q) i(vdd_sense)
let vhalf = vdd_level/2
let lead = 50p
let widest = 40p
let steps = 9

* TIMED READS
* A wide read of each row, each from the opposite output. A run ends after SAE has fallen,
* so its charge includes the amplifier's reset.
alterparam width=150p
alterparam latch_start=0
reset
run
meas tran delay_rise trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
meas tran charge_rise integ i(vdd_sense) from=0 to=3.4n
let q_last = v(q)[length(v(q)) - 1]
set kept_delay_rise = "$&delay_rise"
set kept_charge_rise = "$&charge_rise"
set kept_q_rise = "$&q_last"
destroy all
setplot const
alterparam width=-150p
alterparam latch_start=$&vdd_level
reset
run
meas tran delay_fall trig v(sae) val=$&vhalf rise=1 targ v(q) val=$&vhalf fall=1
meas tran charge_fall integ i(vdd_sense) from=0 to=3.4n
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
echo "wrong_reads = $&wrong_reads"
echo "read_energy_fj = $&read_energy_fj"
echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"

* THRESHOLD
* Bisection on the signed RWL width over the whole range, from Q low. With no mismatch its
* split is the systematic offset of the real bitlines.
alterparam latch_start=0
let low = -widest
let high = widest
let count = -2
let failed = 0
while count < steps
  if count = -2
    let trial = low
  else
    if count = -1
      let trial = high
    else
      let trial = (low + high)/2
    end
  end
  alterparam width=$&trial
  reset
  run
  meas tran sae_mid when v(sae)=$&vhalf rise=1
  let before = sae_mid - lead
  let bitline_split = v(rbl) - v(rblb)
  meas tran split find bitline_split at=$&before
  let q_last = v(q)[length(v(q)) - 1]
  set kept_split = "$&split"
  set kept_q = "$&q_last"
  destroy all
  setplot const
  let split = $kept_split
  let q_end = $kept_q
  echo "sa_read: width $&trial split $&split Q $&q_end"
  if abs(q_end - vhalf) < 0.6*vhalf
    if count < 0
      echo "sa_read: Q is $&q_end V at the end of the widest read at width $&trial, not resolved"
      let failed = 1
    else
      let split_low = split
      let split_high = split
      let width_low = trial
      let width_high = trial
      break
    end
  end
  if q_end > vhalf
    if count = -2
      echo "sa_read: the widest read of RBL low decides 1"
      let failed = 1
    end
    let high = trial
    let split_high = split
    let width_high = trial
  else
    if count = -1
      echo "sa_read: the widest read of RBLB low decides 0"
      let failed = 1
    end
    let low = trial
    let split_low = split
    let width_low = trial
  end
  let count = count + 1
end
if failed = 0
  let systematic_offset_mv = (split_low + split_high)/2*1e3
  let threshold_width_ps = (width_low + width_high)/2*1e12
  echo "systematic_offset_mv = $&systematic_offset_mv"
  echo "threshold_width_ps = $&threshold_width_ps"
end
.endc
.end
