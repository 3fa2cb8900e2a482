sa_offset: sense amplifier input offset with the read stacks of two cells on the extracted bitlines

.include sa_column.inc

.options klu
.tran 5p {tstop} 0 20p

.control
set num_threads=1
save v(sae) v(rbl) v(rblb) v(q)
let vhalf = vdd_level/2
let lead = 50p
let widest = 40p
let resolution = 2*widest/512

* SEARCH
* Bisection on the signed RWL width over +-widest, from Q low. Every sample's threshold lies
* well inside, so the widest reads are made only where the bisection closes on an end, and
* each must then decide its own way, or no offset is printed and the run fails.
alterparam latch_start=0
let low = -widest
let high = widest
let low_read = 0
let high_read = 0
let failed = 0
let found = 0
let reads = 0
while reads < 12
  if high - low > 1.5*resolution
    let trial = (low + high)/2
  else
    if low_read = 0
      let trial = low
    else
      if high_read = 0
        let trial = high
      else
        let found = 1
        break
      end
    end
  end
  alterparam width=$&trial
  reset
  run
  let reads = reads + 1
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
  * A search read that leaves Q metastable has met the offset itself.
  if abs(q_end - vhalf) < 0.6*vhalf
    if abs(trial) = widest
      echo "sa_offset: Q is $&q_end V at the end of the widest read at width $&trial, not resolved"
      let failed = 1
      break
    end
    echo "sa_offset: Q is $&q_end V at width $&trial, taken as the threshold"
    let split_low = split
    let split_high = split
    let found = 1
    break
  end
  if q_end > vhalf
    if trial = -widest
      echo "sa_offset: the widest read of RBL low decides 1"
      let failed = 1
      break
    end
    let high = trial
    let high_read = 1
    let split_high = split
  else
    if trial = widest
      echo "sa_offset: the widest read of RBLB low decides 0"
      let failed = 1
      break
    end
    let low = trial
    let low_read = 1
    let split_low = split
  end
end
if found = 1
  let offset_mv = (split_low + split_high)/2*1e3
  let offset_step_mv = (split_high - split_low)*1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_step_mv = $&offset_step_mv"
  echo "search_reads = $&reads"
end
.endc
.end
