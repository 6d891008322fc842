elvore sense amplifier alone: trim step, code-0 threshold and decision time at both supply ends
.options klu

.param vsup = {vdd}
.param dvin = 0
.param cs = 0
.param c3 = 0
.param c2 = 0
.param c1 = 0
.param c0 = 0
.param ch = 0
.param sfall = 100n

vsupply vdd 0 {vsup}

* Precharged bitlines: the low side sits dvin below the supply. Written with min and max
* because ngspice reads "c ? -x : 0" as "c ? x : 0", which put both signs on INP's side.
vinp inp 0 {vsup + min(dvin, 0)}
vinn inn 0 {vsup - max(dvin, 0)}

* SAE at 1 ns through a kit buffer, held high in the searches and a 1.5 ns pulse in the
* decision runs; codes and CEN through kit buffers
vsae saes 0 pwl(0 0 1n 0 1.1n {vsup} {sfall} {vsup} {sfall + 0.1n} 0)
xbsae saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
vt4 t4s 0 {cs*vsup}
xbt4 t4s 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
vt3 t3s 0 {c3*vsup}
xbt3 t3s 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
vt2 t2s 0 {c2*vsup}
xbt2 t2s 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
vt1 t1s 0 {c1*vsup}
xbt1 t1s 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
vt0 t0s 0 {c0*vsup}
xbt0 t0s 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
vth ths 0 {ch*vsup}
xbth ths 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
vlow lows 0 0
xbcen lows 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2

* bias with the core's wire load and seven more tails
xbias cen lows vbn vdd 0 bias
cvbn vbn 0 25f
xsa inp inn sae half t4 t3 t2 t1 t0 out outb vbn vdd 0 senseamp
xol out outb q vdd 0 outlatch
cq q 0 10f
xload1 vdd vdd 0 half t4 t3 t2 t1 t0 o1 ob1 vbn vdd 0 senseamp
xload2 vdd vdd 0 half t4 t3 t2 t1 t0 o2 ob2 vbn vdd 0 senseamp
xload3 vdd vdd 0 half t4 t3 t2 t1 t0 o3 ob3 vbn vdd 0 senseamp
xload4 vdd vdd 0 half t4 t3 t2 t1 t0 o4 ob4 vbn vdd 0 senseamp
xload5 vdd vdd 0 half t4 t3 t2 t1 t0 o5 ob5 vbn vdd 0 senseamp
xload6 vdd vdd 0 half t4 t3 t2 t1 t0 o6 ob6 vbn vdd 0 senseamp
xload7 vdd vdd 0 half t4 t3 t2 t1 t0 o7 ob7 vbn vdd 0 senseamp

* replica of one tail source, drain held at 0.7 V like MID, for the tail current
vrep rep 0 0.7
xrep rep vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 ad=1.044 as=1.044 pd=7.78 ps=7.78

.control
set num_threads=1
save q out outb sae vbn vrep#branch

* Searches: codes 0, +1, -1, +8, -8 at 1.62 V, then the same at 1.98 V. Each is 12
* bisection steps over +-120 mV of input and fails unless the threshold lies inside.
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 8
let codes[4] = -8
let th = vector(10)
let search = 0
while search lt 10
  let vs = 1.62 + 0.36*(search ge 5)
  let code = codes[search - 5*(search ge 5)]
  let sgn = code gt 0
  let mag = abs(code)
  let b3 = floor(mag/8)
  let b2 = floor(mag/4) - 2*floor(mag/8)
  let b1 = floor(mag/2) - 2*floor(mag/4)
  let b0 = mag - 2*floor(mag/2)
  alterparam vsup = $&vs
  alterparam cs = $&sgn
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  let lo = -0.12
  let hi = 0.12
  let seenlo = 0
  let seenhi = 0
  let stepn = 0
  while stepn lt 12
    let mid = (lo + hi)/2
    alterparam dvin = $&mid
    reset
    tran 5p 4n 0 20p
    meas tran qv find v(q) at=4n
    if qv gt vs/2
      let hi = mid
      let seenhi = 1
    else
      let lo = mid
      let seenlo = 1
    end
    destroy all
    let stepn = stepn + 1
  end
  if seenlo*seenhi eq 0
    echo "threshold outside the search window: search $&search"
    quit 1
  end
  let th[search] = 1000*(lo + hi)/2
  let search = search + 1
end

let th0_lo_mv = th[0]
let th0_hi_mv = th[5]
let lsbp_lo_mv = th[1] - th[0]
let lsbn_lo_mv = th[0] - th[2]
let lsbp_hi_mv = th[6] - th[5]
let lsbn_hi_mv = th[5] - th[7]
let step8_lo_mv = (th[3] - th[4])/16
let step8_hi_mv = (th[8] - th[9])/16
let lsb_lo = (th[1] - th[2])/2
let lsb_hi = (th[6] - th[7])/2
let drift_pct = 100*(lsb_hi/lsb_lo - 1)
let drift8_pct = 100*(step8_hi_mv/step8_lo_mv - 1)
echo "th0_lo_mv = $&th0_lo_mv"
echo "th0_hi_mv = $&th0_hi_mv"
echo "lsbp_lo_mv = $&lsbp_lo_mv"
echo "lsbn_lo_mv = $&lsbn_lo_mv"
echo "lsbp_hi_mv = $&lsbp_hi_mv"
echo "lsbn_hi_mv = $&lsbn_hi_mv"
echo "lsb_lo_mv = $&lsb_lo"
echo "lsb_hi_mv = $&lsb_hi"
echo "lsb_drift_pct = $&drift_pct"
echo "step8_lo_mv = $&step8_lo_mv"
echo "step8_hi_mv = $&step8_hi_mv"
echo "step8_drift_pct = $&drift8_pct"

* Decision time at 60 mV, code 0, both supply ends, and the tail current of the replica.
* SAE falls at 2.5 ns, and Q must keep the decision while the amplifier precharges.
let ends = vector(3)
let ends[0] = 1.62
let ends[1] = 1.98
let ends[2] = 1.62
let which = 0
while which lt 3
  let vs = ends[which]
  let dv = 0.06 - 0.12*(which eq 2)
  alterparam vsup = $&vs
  alterparam cs = 0
  alterparam c3 = 0
  alterparam c2 = 0
  alterparam c1 = 0
  alterparam c0 = 0
  alterparam dvin = $&dv
  alterparam sfall = 2.5n
  reset
  tran 5p 4n 0 20p
  let dout = abs(v(out) - v(outb))
  meas tran tsae when v(sae) = $&vs/2 rise=1
  meas tran tdec when dout = $&vs/2 rise=1
  meas tran tfall when v(sae) = $&vs/2 fall=1
  meas tran irep find vrep#branch at=0.9n
  meas tran qend find v(q) at=4n
  meas tran outend find v(out) at=4n
  meas tran outbend find v(outb) at=4n
  let tdec_ps = 1e12*(tdec - tsae)
  let itail_ua = -1e6*irep
  let qright = (qend gt 0.9*vs)*(dv gt 0) + (qend lt 0.1*vs)*(dv lt 0)
  let precharged = (outend gt 0.9*vs)*(outbend gt 0.9*vs)*(tfall lt 3n)
  if which eq 0
    echo "decide60_lo_ps = $&tdec_ps"
    echo "itail_lo_ua = $&itail_ua"
  end
  if which eq 1
    echo "decide60_hi_ps = $&tdec_ps"
    echo "itail_hi_ua = $&itail_ua"
  end
  if qright*precharged eq 0
    echo "Q lost or amplifier not precharged after SAE fell: run $&which"
    quit 1
  end
  destroy all
  let which = which + 1
end
echo "q_held_after_sae = 1"
.endc
.end
