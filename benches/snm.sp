hold static noise margin of the bitcell

* SUPPLY AND STANDBY LEVELS
vdd vdd 0 {vdd}
vlow low 0 0

* LINE DRIVERS
xrwwl wwl low 0 rppd w=0.5u l=2u
xrrwl rwl low 0 rppd w=0.5u l=2u
xrcd cd low 0 rppd w=0.5u l=2u
xrcdb cdb vdd 0 rppd w=0.5u l=2u
xrwbl wbl vdd 0 rppd w=0.5u l=2u
xrwblb wblb vdd 0 rppd w=0.5u l=2u
xrrbl rbl vdd 0 rppd w=0.5u l=2u
xrrblb rblb vdd 0 rppd w=0.5u l=2u

* CELLS
* Each half of the butterfly comes from its own cell, so the forced node never has to be
* released. Under mismatch the two halves are then independent draws, as in one cell.
xdut wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell
xmirror wwl rwl cd cdb wbl wblb rbl rblb vdd 0 jacora_bitcell
vforce xdut.q 0 0
vforceb xmirror.nq 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = $&top
dc vforce 0 $top 2m
wrdata snm_forward.dat v(xdut.q) v(xdut.nq)
dc vforceb 0 $top 2m
wrdata snm_backward.dat v(xmirror.nq) v(xmirror.q)
.endc
.end
