elvore sense amplifier threshold by bisection, codes 0 and -8/+8 at both supply ends
.options klu
.include "$ROOT/netlist/colslice.spice"

.param vsup = {vdd}
.param c4 = 0
.param c3 = 0
.param cpf = 1e-21
.param cnf = 1e-21

vsupply vdd 0 {vsup}

* controls through kit buffers: precharge off at 2 ns, step at 2.5 ns, SAE at 4 ns
vpch pchs 0 pwl(0 0 2n 0 2.1n {vsup})
xbpch pchs 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_8
vsae saes 0 pwl(0 0 4n 0 4.1n {vsup})
xbsae saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
vsel sels 0 {vsup}
xbsel0 sels 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
vlow lows 0 0
xbsel1 lows 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbwe lows 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbd lows 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* trim code: sign and MSB only, the half leg off as in calibration
vt4 t4s 0 {c4*vsup}
xbt4 t4s 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
vt3 t3s 0 {c3*vsup}
xbt3 t3s 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 lows 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 lows 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 lows 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbhalf lows 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

* bias, on while HALF is low
xbcen lows 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2
xbias cen half vbn vdd 0 bias

* the slice, its bitlines, and the coupling step
xs bl0 blb0 bl1 blb1 pch_n sel0 sel1 we d sae half t4 t3 t2 t1 t0 vbn q vdd 0 colslice
cbl0 bl0 0 {4.6f+7f*wire_scale}
cblb0 blb0 0 {4.6f+7f*wire_scale}
cbl1 bl1 0 {4.6f+7f*wire_scale}
cblb1 blb1 0 {4.6f+7f*wire_scale}
cq q 0 10f
vstep steps 0 pwl(0 {vsup} 2.5n {vsup} 2.65n 0)
rstep steps step 1k
cp step blb0 {cpf}
cn step bl0 {cnf}

.control
set num_threads=1
save q vdd xs.dl xs.dlb

* Searches: 0 and 3 code 0, 1 and 4 code -8, 2 and 5 code +8; 0 to 2 at 1.62 V, 3 to 5
* at 1.98 V. Each is 11 bisection steps over +-3.2 fF of coupling, about +-140 mV, and
* fails unless its threshold lies inside.
let results = vector(6)
let search = 0
while search lt 6
  let vs = 1.62 + 0.36*(search ge 3)
  let kind = search - 3*(search ge 3)
  let sign = (kind eq 2)
  let msb = (kind ge 1)
  let lo = -3.2
  let hi = 3.2
  let qlevel = vs/2
  let dvlo = 1e3
  let dvhi = 1e3
  let stepn = 0
  while stepn lt 11
    let mid = (lo + hi)/2
    let cpv = (mid gt 0)*mid*1e-15 + 1e-21
    let cnv = (mid lt 0)*(-mid)*1e-15 + 1e-21
    alterparam vsup = $&vs
    alterparam c4 = $&sign
    alterparam c3 = $&msb
    alterparam cpf = $&cpv
    alterparam cnf = $&cnv
    reset
    tran 5p 9n 0 20p
    let dvv = v(xs.dl) - v(xs.dlb)
    meas tran dv find dvv at=3.95n
    meas tran qv find v(q) at=9n
    let decision = qv gt qlevel
    echo step_record $&search $&stepn $&mid $&dv $&qv $&decision
    if decision
      let hi = mid
      let dvhi = dv
    else
      let lo = mid
      let dvlo = dv
    end
    destroy all
    let stepn = stepn + 1
  end
  let results[search] = 1000*(dvlo + dvhi)/2
  let search = search + 1
end

let th0_lo = results[0]
let th0_hi = results[3]
let step_lo = (results[2] - results[1])/16
let step_hi = (results[5] - results[4])/16
let drift = 100*(step_hi/step_lo - 1)
echo "th0_lo_mv = $&th0_lo"
echo "th0_hi_mv = $&th0_hi"
let thm8_lo = results[1]
let thp8_lo = results[2]
let thm8_hi = results[4]
let thp8_hi = results[5]
echo "thm8_lo_mv = $&thm8_lo"
echo "thp8_lo_mv = $&thp8_lo"
echo "thm8_hi_mv = $&thm8_hi"
echo "thp8_hi_mv = $&thp8_hi"
echo "step_lo_mv = $&step_lo"
echo "step_hi_mv = $&step_hi"
echo "step_drift_pct = $&drift"
.endc
.end
