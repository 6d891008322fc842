elvore tail bias: start-up, settled current and wake-up with eight amplifiers
.options klu

vsupply vdd 0 {vdd}
vbiassupply vddb 0 {vdd}

* CEN through a kit buffer. READY is low from 50 to 250 ns (start-up from the off state
* with CEN high), then high; CEN is high until 501 ns, 1 ns after a clock rise, so the
* first read after wake-up is the one at 600 ns.
vready readys 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd})
xbready readys 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
vcen cens 0 pwl(0 {vdd} 501n {vdd} 501.1n 0)
xbcen cens 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2

xbias cen ready vbn vddb 0 bias

* Eight amplifiers on VBN, fired 3 ns after each clock rise at 10 MHz. Amplifier 0 sees
* 30 mV (INN low, so its OUT must win).
vsae saes 0 pulse(0 {vdd} 3n 0.15n 0.15n 2n 100n)
xbsae saes 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
vinn inn 0 {vdd - 0.03}
xbhalf ready 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
vlow lows 0 0
xbt lows 0 0 vdd vdd tz sky130_fd_sc_hd__buf_2
xsa0 vdd inn sae half tz tz tz tz tz out0 outb0 vbn vdd 0 senseamp
xsa1 vdd vdd sae half tz tz tz tz tz out1 outb1 vbn vdd 0 senseamp
xsa2 vdd vdd sae half tz tz tz tz tz out2 outb2 vbn vdd 0 senseamp
xsa3 vdd vdd sae half tz tz tz tz tz out3 outb3 vbn vdd 0 senseamp
xsa4 vdd vdd sae half tz tz tz tz tz out4 outb4 vbn vdd 0 senseamp
xsa5 vdd vdd sae half tz tz tz tz tz out5 outb5 vbn vdd 0 senseamp
xsa6 vdd vdd sae half tz tz tz tz tz out6 outb6 vbn vdd 0 senseamp
xsa7 vdd vdd sae half tz tz tz tz tz out7 outb7 vbn vdd 0 senseamp

.control
set num_threads=1
save vdd vbn sae out0 outb0 cen ready vbiassupply#branch
tran 0.02n 900n 0 0.05n

meas tran vsup find v(vdd) at=10n
let vmid = vsup/2

* settled values before READY rises, in standby, and in the last cycle
meas tran vbn_run find v(vbn) at=245n
meas tran vbn_off find v(vbn) at=495n
meas tran vbn_end find v(vbn) at=899n
meas tran iref avg vbiassupply#branch from=150n to=245n
meas tran ioff avg vbiassupply#branch from=400n to=495n
let iref_ua = -1e6*iref
let ioff_na = -1e9*ioff

* Start-up: READY falls at 50 ns and the first SAE kick comes at 103 ns, so the band is
* judged over 50 to 102 ns. The time is the last exit from a 1% band around the settled value.
meas tran t_ready when v(ready) = $&vmid fall=1
let upper = 1.01*vbn_run
let lower = 0.99*vbn_run
meas tran vbn_102 find v(vbn) at=102n
meas tran vbn_peak max v(vbn) from=50n to=102n
meas tran t_in when v(vbn) = $&lower rise=last from=50n to=102n
let t_down = t_ready
if vbn_peak gt upper
  meas tran t_over when v(vbn) = $&upper fall=last from=50n to=102n
  let t_down = t_over
end
let t_settled = t_in*(t_in ge t_down) + t_down*(t_down gt t_in)
let startup_ns = 1e9*(t_settled - t_ready)
let vbn_mv = 1000*vbn_run
let overshoot_pct = 100*(vbn_peak - vbn_run)/vbn_run
let started = (vbn_102 gt lower)*(vbn_102 lt upper)*(vbn_off lt 0.05)

* wake-up from standby: CEN falls at 501 ns; the band is judged up to the read at 603 ns
meas tran t_cen when v(cen) = $&vmid fall=1
let wupper = 1.01*vbn_end
let wlower = 0.99*vbn_end
meas tran vbn_602 find v(vbn) at=602n
meas tran t_win when v(vbn) = $&wlower rise=last from=501n to=602n
let wake_ns = 1e9*(t_win - t_cen)
let awake = (vbn_602 gt wlower)*(vbn_602 lt wupper)

* kick of eight tails firing and its recovery, last cycle
meas tran vbn_dip min v(vbn) from=803n to=810n
meas tran vbn_top max v(vbn) from=803n to=810n
let kick_down = vbn_end - vbn_dip
let kick_up = vbn_top - vbn_end
let kick_mv = 1000*(kick_down*(kick_down ge kick_up) + kick_up*(kick_up gt kick_down))

* amplifier 0 in the first read after wake-up (SAE at 603 ns) and when settled (803 ns)
let dout = v(out0) - v(outb0)
meas tran t_sae1 when v(sae) = $&vmid rise=1 td=600n
meas tran t_dec1 when dout = $&vmid rise=1 td=600n
meas tran t_sae4 when v(sae) = $&vmid rise=1 td=800n
meas tran t_dec4 when dout = $&vmid rise=1 td=800n
meas tran out1 find v(out0) at=604.5n
meas tran out4 find v(out0) at=804.5n
let first_ps = 1e12*(t_dec1 - t_sae1)
let settled_ps = 1e12*(t_dec4 - t_sae4)
let reads_good = (out1 gt 0.9*vsup)*(out4 gt 0.9*vsup)

if started
  echo "startup_ns = $&startup_ns"
  echo "overshoot_pct = $&overshoot_pct"
  echo "iref_ua = $&iref_ua"
  echo "vbn_mv = $&vbn_mv"
else
  echo "bias not settled in its band at 102 ns, or not off in standby"
end
if vbn_off lt 0.05
  echo "ioff_na = $&ioff_na"
end
if awake*reads_good
  echo "wake_ns = $&wake_ns"
  echo "kick_mv = $&kick_mv"
  echo "first_read_ps = $&first_ps"
  echo "settled_read_ps = $&settled_ps"
else
  echo "no good first read after wake-up"
end

* the run's own accounting, for CI's time table
rusage all
.endc
.end
