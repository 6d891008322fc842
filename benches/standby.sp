* Elvore standby current: calibrated, clock stopped low, array and periphery on VDD
* KLU halves the transient time of the whole macro
.options klu
.include "$ROOT/netlist/array.spice"
.include "$ROOT/netlist/colslice.spice"
.include "$ROOT/netlist/core.spice"
.include "$ROOT/netlist/ctrl.spice"
.include "$ROOT/netlist/elvore.spice"
.include "$ROOT/benches/standby_stimulus.spice"

* supplies: the macro's VDD, the controller's VDDC, and the bench's drivers and loads on VDDB
vdd vdd 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vddb vddb 0 pwl(0 0 100n {vdd})

xm clk cen wen rst_n a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 ready vdd vddc 0 elvore

.control
set num_threads=1

* XSPICE drops trtol to 1 whenever the deck holds bridges; the analog default of 7 is kept,
* as in the macro bench.
set xtrtol=7

save vdd#branch v(vdd) v(clk) v(ready) v(xm.xcore.pch_n) v(xm.xcore.sae) v(xm.xcore.vbn) v(xm.xcore.we)
save v(xm.xcore.wl0) v(xm.xcore.wl1) v(xm.xcore.wl2) v(xm.xcore.wl3) v(xm.xcore.wl4) v(xm.xcore.wl5)
save v(xm.xcore.wl6) v(xm.xcore.wl7) v(xm.xcore.wl8) v(xm.xcore.wl9) v(xm.xcore.wl10) v(xm.xcore.wl11)
save v(xm.xcore.wl12) v(xm.xcore.wl13) v(xm.xcore.wl14) v(xm.xcore.wl15)
run

* The clock stops low after its last rise at 1300 ns, and the window is the last 500 ns of
* the run, 6900 to 7400 ns. The current keeps falling long after the clock stops, because
* the fall of SAE pulls each amplifier's tail node (MID) about 0.1 V below ground and only
* leakage brings it back. The first and last 100 ns of the window come within 2% of each
* other about 2 us after the clock stops at ff and 4.6 us after it at tt, so the run ends
* 6 us after it. The figure still lies a few percent above the current of a macro left in
* standby for longer.
meas tran idd_window avg vdd#branch from=6900n to=7400n
meas tran idd_start avg vdd#branch from=6900n to=7000n
meas tran idd_end avg vdd#branch from=7300n to=7400n
meas tran supply avg v(vdd) from=6900n to=7400n
let idd_ua = -1e6*idd_window
let settling_pct = 100*abs(idd_end - idd_start)/abs(idd_window)

* A measure past the last time point returns 0 rather than failing, so the run's end is checked.
let run_end_ns = 1e9*time[length(time) - 1]

* levels over the window
meas tran clk_max max v(clk) from=6900n to=7400n
meas tran ready_min min v(ready) from=6900n to=7400n
meas tran pch_n_max max v(xm.xcore.pch_n) from=6900n to=7400n
meas tran sae_max max v(xm.xcore.sae) from=6900n to=7400n
meas tran vbn_max max v(xm.xcore.vbn) from=6900n to=7400n
meas tran we_max max v(xm.xcore.we) from=6900n to=7400n

* highest of the 16 wordlines; each starts high so that a failed measure fails the state
let wl_max = -1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_top = supply
  meas tran wl_top max v(xm.xcore.wl$row) from=6900n to=7400n
  if wl_top gt wl_max
    let wl_max = wl_top
  end
end

* the standby state
let low = 0.1*supply
let high = 0.9*supply
let wordlines_low = (wl_max lt low)
let precharge_on = (pch_n_max lt low)
let sae_low = (sae_max lt low)
let bias_off = (vbn_max lt low)
let we_low = (we_max lt low)
let clock_low = (clk_max lt low)
let ready_high = (ready_min gt high)
let settled = (settling_pct lt 2)
let ran_through = (run_end_ns gt 7399)
let standby = wordlines_low*precharge_on*sae_low*bias_off*we_low*clock_low*ready_high*settled*ran_through

let wl_max_mv = 1000*wl_max
let pch_n_max_mv = 1000*pch_n_max
let sae_max_mv = 1000*sae_max
let vbn_max_mv = 1000*vbn_max
let we_max_mv = 1000*we_max
let clk_max_mv = 1000*clk_max
let ready_min_mv = 1000*ready_min
echo "wl_max_mv = $&wl_max_mv"
echo "pch_n_max_mv = $&pch_n_max_mv"
echo "sae_max_mv = $&sae_max_mv"
echo "vbn_max_mv = $&vbn_max_mv"
echo "we_max_mv = $&we_max_mv"
echo "clk_max_mv = $&clk_max_mv"
echo "ready_min_mv = $&ready_min_mv"
echo "settling_pct = $&settling_pct"
echo "run_end_ns = $&run_end_ns"

if standby
  echo "idd_ua = $&idd_ua"
else
  echo "no idd_ua: not in standby over 6900 to 7400 ns (1 holds, 0 fails)"
  echo "wordlines_low = $&wordlines_low"
  echo "precharge_on = $&precharge_on"
  echo "sae_low = $&sae_low"
  echo "bias_off = $&bias_off"
  echo "we_low = $&we_low"
  echo "clock_low = $&clock_low"
  echo "ready_high = $&ready_high"
  echo "settled = $&settled"
  echo "ran_through = $&ran_through"
end

* the run's own accounting, for CI's time table
rusage all
.endc
.end
