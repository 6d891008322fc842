* elvore bitcell write trip

vsupply vdd 0 {vdd}
vwl wlin 0 {vdd}
rwl wlin wl 1k
vblb blbin 0 {vdd}
rblb blbin blb 1k

* bitline held for 5 ns, then ramped to 0 in 200 ns
vbl drive 0 pwl(0 {vdd} 5n {vdd} 205n 0 210n 0)
rbl drive bl 1k

xcell bl blb wl vdd 0 q qb bitcell

* start state Q high, released at the first time point
.ic v(q)={vdd} v(qb)=0

.control
set num_threads=1
tran 50p 210n
wrdata wtrip_ramp.txt v(drive) v(bl) v(q) v(qb) v(vdd)

* the run's own accounting, for CI's time table
rusage all
.endc
.end
