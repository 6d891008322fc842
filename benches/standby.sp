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

.save v(clk) v(ready) i(vdd) i(vddc)

* The clock stops after the last calibration cycle (rise at 1300 ns, fall at 1350 ns).
* Two windows after it show whether the current has settled.
.meas tran ready_ns when v(ready)='vdd/2' rise=1
.meas tran early avg i(vdd) from=2300n to=2800n
.meas tran late avg i(vdd) from=3800n to=4300n

.meas tran idd_ua param='-late*1e6'
.meas tran settling_pct param='abs(early-late)/abs(late)*100'

* Batch mode runs the .tran line; a run command here would evaluate the measures twice.
.control
set num_threads=1
.endc
.end
