sa_offset: sense amplifier input offset with the read stacks of two cells on the extracted bitlines

.include sa_column.inc

.options klu
.tran 5p {tstop} 0 50p

.control
set num_threads=1
save v(sae) v(rbl) v(rblb) v(q)
.include sa_search.inc

* FIGURES
* The sample's offset is midway between its thresholds from Q low and from Q high, and its
* hysteresis is the first less the second.
if searched = 1
  let offset_mv = (threshold_from_zero + threshold_from_one)/2*1e3
  let hysteresis_mv = (threshold_from_zero - threshold_from_one)*1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "search_reads = $&search_reads"
end
.endc
.end
