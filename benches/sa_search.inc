* THRESHOLD SEARCH
* Run once from Q low and once from Q high, each set through latch and latch_b. Reads that decide
* 0 and 1 close in from both sides until their splits are at most resolution apart, and the
* threshold is their midpoint. Levels are interpolated on asinh(split/scale), which follows the
* split's exponential rise at small amplitudes and stays linear through zero.
let vhalf = vdd_level/2
let resolution = 0.5m
let scale = 3m
let read_limit = 16
let step_first = 0.3
let step_most = 0.15
let step_least = 5m
let search_reads = 0
let searched = 0
let failed = 0
let threshold_from_zero = 0
let threshold_from_one = 0
let level_previous = 0
let split_previous = 0
let level_last = 0
let split_last = 0
alterparam level=0
alterparam sae_width=0

let state = 0
while state < 2
  let start = state*vdd_level
  alterparam latch_start=$&start
  reset
  let expand = 8m
  if state = 1
    let expand = resolution
  end
  let have_low = 0
  let have_high = 0
  let moved_last = -1
  let moved_twice = 0
  let reads = 0

  while reads < read_limit
    * NEXT LEVEL
    let interpolate = 0
    let refining = 0
    * The search from Q high starts at the threshold found from Q low.
    if reads = 0
      let level = 0
      if state = 1
        let target = threshold_from_zero
        let interpolate = 1
      end
    else
      if have_low + have_high = 2
        if split_high - split_low <= resolution
          break
        end
        * Interpolation on a curved split can keep moving one end, so the level bracket is bisected then.
        let refining = 1
        if moved_twice = 1
          let level = (level_low + level_high)/2
        else
          let target = (split_low + split_high)/2
          let interpolate = 1
        end
      else
        * Step beyond the one side found, by the slope of the last two reads where they have one.
        * The first step from level 0 is the widest, to cross the amplitudes that read nothing.
        if have_low = 1
          let direction = 1
          let level_base = level_low
          let split_base = split_low
        else
          let direction = -1
          let level_base = level_high
          let split_base = split_high
        end
        let target = split_base + direction*expand
        let expand = 2*expand
        let step = step_most
        let step_top = step_most
        if reads + state < 2
          let step = step_first
          let step_top = step_first
        end
        let x = split_previous/scale
        let g_previous = ln(x + sqrt(x*x + 1))
        let x = split_last/scale
        let g_last = ln(x + sqrt(x*x + 1))
        if reads + state > 1
          if (g_last - g_previous)*(level_last - level_previous) > 0
            let x = target/scale
            let g_target = ln(x + sqrt(x*x + 1))
            let x = split_base/scale
            let g_base = ln(x + sqrt(x*x + 1))
            let slope = (g_last - g_previous)/(level_last - level_previous)
            let step = direction*(g_target - g_base)/slope
          end
        end
        if step < step_least
          let step = step_least
        end
        if step > step_top
          let step = step_top
        end
        let level = level_base + direction*step
        if level > 1
          let level = 1
        end
        if level < -1
          let level = -1
        end
      end
    end

    if interpolate = 1
      let x = split_low/scale
      let g_low = ln(x + sqrt(x*x + 1))
      let x = split_high/scale
      let g_high = ln(x + sqrt(x*x + 1))
      let x = target/scale
      let g_target = ln(x + sqrt(x*x + 1))
      if g_high > g_low
        let level = level_low + (level_high - level_low)*(g_target - g_low)/(g_high - g_low)
      else
        let level = (level_low + level_high)/2
      end
      if refining = 1
        let margin = 0.1*(level_high - level_low)
        if level < level_low + margin
          let level = level_low + margin
        end
        if level > level_high - margin
          let level = level_high - margin
        end
      end
    end

    * READ
    let amplitude_a = 0
    let amplitude_b = 0
    if level < 0
      let amplitude_a = (0 - level)*vdd_level
    else
      let amplitude_b = level*vdd_level
    end
    alter @vrwl_a[pulse] = [ 0 $&amplitude_a $&rwl_start $&rwl_edge $&rwl_edge $&rwl_width 10n ]
    alter @vrwl_b[pulse] = [ 0 $&amplitude_b $&rwl_start $&rwl_edge $&rwl_edge $&rwl_width 10n ]
    run
    let reads = reads + 1
    let bitline_split = v(rbl) - v(rblb)
    let index = floor(mean(time le split_time)*length(time) + 0.5) - 1
    let weight = (split_time - time[index])/(time[index + 1] - time[index])
    let split_now = bitline_split[index] + weight*(bitline_split[index + 1] - bitline_split[index])
    let q_last = v(q)[length(v(q)) - 1]
    set kept_split = "$&split_now"
    set kept_q = "$&q_last"
    destroy all
    setplot const
    let split = $kept_split
    let q_end = $kept_q
    echo "sa_search: from $&start V, level $&level, split $&split V, Q $&q_end V"
    let level_previous = level_last
    let split_previous = split_last
    let level_last = level
    let split_last = split

    * DECISION
    * A read that leaves Q undecided at the end of the run has met the threshold itself.
    if abs(q_end - vhalf) < 0.6*vhalf
      echo "sa_search: Q is $&q_end V at level $&level, taken as the threshold"
      let level_low = level
      let level_high = level
      let split_low = split
      let split_high = split
      let have_low = 1
      let have_high = 1
      break
    end
    if q_end > vhalf
      if level = -1
        echo "sa_search: the widest read of RBL low decides 1"
        let failed = 1
        break
      end
      let moved = 1
      let level_high = level
      let split_high = split
      let have_high = 1
    else
      if level = 1
        echo "sa_search: the widest read of RBLB low decides 0"
        let failed = 1
        break
      end
      let moved = 0
      let level_low = level
      let split_low = split
      let have_low = 1
    end
    if refining = 1
      let moved_twice = 0
      if moved = moved_last
        let moved_twice = 1
      end
      let moved_last = moved
    end
  end

  if failed = 1
    break
  end
  if have_low + have_high < 2
    let failed = 1
  else
    if split_high - split_low > resolution
      let failed = 1
    end
  end
  if failed = 1
    echo "sa_search: no threshold within $&read_limit reads from Q at $&start V"
    break
  end
  let search_reads = search_reads + reads
  if state = 0
    let threshold_from_zero = (split_low + split_high)/2
  else
    let threshold_from_one = (split_low + split_high)/2
  end
  let state = state + 1
end
if failed = 0
  let searched = 1
end
