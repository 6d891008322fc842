* elvore bitcell read static noise margin

* bitlines at the precharge level, wordline on
* The bitline source has 10 ohm so the 0.1 mA read current drops only 1 mV. A 1k
* source would hold the bitline about 0.1 V low and flatter the margin.
vsupply vdd 0 {vdd}
vpre pre 0 {vdd}
rbl pre bl 10
rblb pre blb 10
vwl wlin 0 {vdd}
rwl wlin wl 1k

xcell bl blb wl vdd 0 q qb bitcell

* loop breakers
* One cell is swept on each side in turn so both half-curves come from the same
* mismatch sample. The idle breaker is parked at 1 Tohm, which leaves its node free.
vforceq fq 0 0
rforceq fq q 1m
vforceqb fqb 0 0
rforceqb fqb qb 1T

.csparam vtop = {vdd}

.control
set num_threads=1
let step = vtop/200

dc vforceq 0 $&vtop $&step
let qb_of_q = v(qb)
let supply = v(vdd)
wrdata snm_qb_of_q.txt qb_of_q supply

alter rforceq resistance = 1e12
alter rforceqb resistance = 1e-3
dc vforceqb 0 $&vtop $&step
let q_of_qb = v(q)
let supply = v(vdd)
wrdata snm_q_of_qb.txt q_of_qb supply

* the run's own accounting, for CI's time table
rusage all
.endc
.end
