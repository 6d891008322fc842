elvore tail bias: start-up, settled current, stability and wake-up with eight amplifiers
.options klu

vsupply vdd 0 {vdd}
vbiassupply vddb 0 {vdd}

* CEN through a kit buffer. READY is low from 0 to 400 ns (start-up from the off state
* with CEN high), then high; CEN is high until 1001 ns, 1 ns after a clock rise.
vready readys 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 400n 0 400.1n {vdd})
xbready readys 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
vcen cens 0 pwl(0 {vdd} 1001n {vdd} 1001.1n 0)
xbcen cens 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2

xbias cen ready vbn vddb 0 bias

* Eight amplifiers on VBN, fired 3 ns after each clock rise at 10 MHz. Amplifier 0 sees
* 30 mV, and its decision time tells when the tail current has recovered.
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

* AC probe for the loop, zero in the transient
iprobe 0 vbn dc 0 ac 1

.control
set num_threads=1
save vdd vbn sae out0 outb0 cen ready vbiassupply#branch
tran 0.1n 1400n 0 1n

meas tran vsup find v(vdd) at=10n
let vmid = vsup/2

* settled values just before the start-up window closes, and in the last cycle
meas tran vbn_run find v(vbn) at=395n
meas tran vbn_off find v(vbn) at=995n
meas tran vbn_end find v(vbn) at=1399n
meas tran iref avg vbiassupply#branch from=300n to=395n
meas tran ioff avg vbiassupply#branch from=900n to=995n
let iref_ua = -1e6*iref
let ioff_na = -1e9*ioff

* start-up: READY falls at 50 ns; the last exit from a 1% band
meas tran t_ready when v(ready) = $&vmid fall=1
let band = 0.01*vbn_run
let upper = vbn_run + band
let lower = vbn_run - band
meas tran t_in when v(vbn) = lower rise=1
meas tran vbn_peak max v(vbn) from=50n to=395n
let overshoot_pct = 100*(vbn_peak - vbn_run)/vbn_run
let startup_ns = 1e9*(t_in - t_ready)

* wake-up from standby: CEN falls at 1001 ns
meas tran t_cen when v(cen) = $&vmid fall=1
let wband = 0.01*vbn_end
let wlower = vbn_end - wband
meas tran t_win when v(vbn) = wlower rise=1 from=1001n
let wake_ns = 1e9*(t_win - t_cen)

* kick of eight tails firing and its recovery, last cycle
meas tran vbn_dip min v(vbn) from=1303n to=1310n
let kick_mv = 1000*(vbn_end - vbn_dip)
meas tran t_back when v(vbn) = wlower rise=last from=1303n to=1399n
meas tran t_fire when v(sae) = $&vmid rise=last
let recover_ns = 1e9*(t_back - t_fire)

* decision of amplifier 0 in the first read after wake-up and when settled
let dout = abs(v(out0) - v(outb0))
meas tran t_sae1 when v(sae) = $&vmid rise=11
meas tran t_dec1 when dout = $&vmid rise=11
meas tran t_sae4 when v(sae) = $&vmid rise=14
meas tran t_dec4 when dout = $&vmid rise=14
let first_ps = 1e12*(t_dec1 - t_sae1)
let settled_ps = 1e12*(t_dec4 - t_sae4)

echo "startup_ns = $&startup_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "iref_ua = $&iref_ua"
echo "ioff_na = $&ioff_na"
echo "vbn_mv = $&vbn_run"
echo "wake_ns = $&wake_ns"
echo "kick_mv = $&kick_mv"
echo "recover_ns = $&recover_ns"
echo "first_read_ps = $&first_ps"
echo "settled_read_ps = $&settled_ps"

* impedance at VBN with the cell on: a peak over its low-frequency value means a
* resonant loop
alter vready pwl = [ 0 0 ]
op
ac dec 20 1k 10g
let zdb = db(v(vbn))
meas ac z_low find zdb at=1k
meas ac z_max max zdb
let peaking_db = z_max - z_low
echo "peaking_db = $&peaking_db"
.endc
.end
