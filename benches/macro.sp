* Elvore macro: reset, calibrate, checkerboard, complement and distinct words at 10 MHz
* KLU halves the transient time of the whole macro. The relative tolerance stays at its
* default: at 2e-3 no amplifier fired in a read, while the read bench at the default read
* every bit.
.options klu
.include "$ROOT/netlist/array.spice"
.include "$ROOT/netlist/colslice.spice"
.include "$ROOT/netlist/core.spice"
.include "$ROOT/netlist/ctrl.spice"
.include "$ROOT/netlist/elvore.spice"
.include "$ROOT/benches/macro_stimulus.spice"

* supplies: the macro's VDD, the controller's VDDC, and the bench's drivers and loads on VDDB
vdd vdd 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vddb vddb 0 pwl(0 0 100n {vdd})

xm clk cen wen rst_n a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 ready vdd vddc 0 elvore

.control
set num_threads=1

* XSPICE drops trtol to 1 whenever the deck holds bridges, which doubles the timepoints;
* the analog default of 7 is kept here.
set xtrtol=7
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ready) v(clk)
run
set wr_singlescale
wrdata macro.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ready)

* the run's own accounting, for CI's time table
rusage all
.endc
.end
