* Elvore read: access time, read energy and far-column differential at the far amplifier's SAE
* KLU halves the transient time of the whole macro, and acct prints the run's own accounting
.options klu acct
.include "$ROOT/netlist/array.spice"
.include "$ROOT/netlist/colslice.spice"
.include "$ROOT/netlist/core.spice"
.include "$ROOT/netlist/ctrl.spice"
.include "$ROOT/netlist/elvore.spice"
.include "$ROOT/benches/read_stimulus.spice"

* supplies: the macro's VDD, the controller's VDDC, and the bench's drivers and loads on VDDB
vdd vdd 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vddb vddb 0 pwl(0 0 100n {vdd})

xm clk cen wen rst_n a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 ready vdd vddc 0 elvore

.save v(clk) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd)
.save v(xm.xcore.sae7) v(xm.xcore.bl15) v(xm.xcore.blb15) v(xm.xcore.xslice7.dl) v(xm.xcore.xslice7.dlb)

* Word 31 is read all ones at 1700 ns and all zeros at 2100 ns, each after a read of word 29
* holding its complement, so every Q toggles in both timed reads. Bit 7 of word 31 is the
* far cell: last row, column 15, read by the far amplifier (slice 7, on SAE7).
.meas tran ready_ns when v(ready)='vdd/2' rise=1

* first timed read, all ones
.meas tran clk1 when v(clk)='vdd/2' rise=1 from=1698n
.meas tran q0_read1 when v(q0)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q1_read1 when v(q1)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q2_read1 when v(q2)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q3_read1 when v(q3)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q4_read1 when v(q4)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q5_read1 when v(q5)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q6_read1 when v(q6)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q7_read1 when v(q7)='vdd/2' rise=1 from=1698n to=1748n
.meas tran q0_end1 min v(q0) from=1790n to=1798n
.meas tran q1_end1 min v(q1) from=1790n to=1798n
.meas tran q2_end1 min v(q2) from=1790n to=1798n
.meas tran q3_end1 min v(q3) from=1790n to=1798n
.meas tran q4_end1 min v(q4) from=1790n to=1798n
.meas tran q5_end1 min v(q5) from=1790n to=1798n
.meas tran q6_end1 min v(q6) from=1790n to=1798n
.meas tran q7_end1 min v(q7) from=1790n to=1798n
.meas tran charge1 integ i(vdd) from=1700n to=1800n
.meas tran sae_rise1 when v(xm.xcore.sae7)='vdd/2' rise=1 from=1698n
.meas tran sae_fall1 when v(xm.xcore.sae7)='vdd/2' fall=1 from=1698n
.meas tran bl_read1 find v(xm.xcore.bl15) when v(xm.xcore.sae7)='vdd/2' rise=1 from=1698n
.meas tran blb_read1 find v(xm.xcore.blb15) when v(xm.xcore.sae7)='vdd/2' rise=1 from=1698n
.meas tran dl_read1 find v(xm.xcore.xslice7.dl) when v(xm.xcore.sae7)='vdd/2' rise=1 from=1698n
.meas tran dlb_read1 find v(xm.xcore.xslice7.dlb) when v(xm.xcore.sae7)='vdd/2' rise=1 from=1698n
.meas tran bl_stop1 find v(xm.xcore.bl15) at=1748n
.meas tran blb_stop1 find v(xm.xcore.blb15) at=1748n

* second timed read, all zeros
.meas tran clk2 when v(clk)='vdd/2' rise=1 from=2098n
.meas tran q0_read2 when v(q0)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q1_read2 when v(q1)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q2_read2 when v(q2)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q3_read2 when v(q3)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q4_read2 when v(q4)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q5_read2 when v(q5)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q6_read2 when v(q6)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q7_read2 when v(q7)='vdd/2' fall=1 from=2098n to=2148n
.meas tran q0_end2 max v(q0) from=2190n to=2198n
.meas tran q1_end2 max v(q1) from=2190n to=2198n
.meas tran q2_end2 max v(q2) from=2190n to=2198n
.meas tran q3_end2 max v(q3) from=2190n to=2198n
.meas tran q4_end2 max v(q4) from=2190n to=2198n
.meas tran q5_end2 max v(q5) from=2190n to=2198n
.meas tran q6_end2 max v(q6) from=2190n to=2198n
.meas tran q7_end2 max v(q7) from=2190n to=2198n
.meas tran charge2 integ i(vdd) from=2100n to=2200n
.meas tran sae_rise2 when v(xm.xcore.sae7)='vdd/2' rise=1 from=2098n
.meas tran sae_fall2 when v(xm.xcore.sae7)='vdd/2' fall=1 from=2098n
.meas tran bl_read2 find v(xm.xcore.bl15) when v(xm.xcore.sae7)='vdd/2' rise=1 from=2098n
.meas tran blb_read2 find v(xm.xcore.blb15) when v(xm.xcore.sae7)='vdd/2' rise=1 from=2098n
.meas tran dl_read2 find v(xm.xcore.xslice7.dl) when v(xm.xcore.sae7)='vdd/2' rise=1 from=2098n
.meas tran dlb_read2 find v(xm.xcore.xslice7.dlb) when v(xm.xcore.sae7)='vdd/2' rise=1 from=2098n
.meas tran bl_stop2 find v(xm.xcore.bl15) at=2148n
.meas tran blb_stop2 find v(xm.xcore.blb15) at=2148n

* The figures stand only for a read made as the macro's user makes it: READY up before
* the first write at 1400 ns, and every Q at its full level at the end of each read cycle.
* Otherwise each figure divides by zero and prints as failed.
.meas tran q_high1 param='min(min(min(q0_end1,q1_end1),min(q2_end1,q3_end1)),min(min(q4_end1,q5_end1),min(q6_end1,q7_end1)))'
.meas tran q_low2 param='max(max(max(q0_end2,q1_end2),max(q2_end2,q3_end2)),max(max(q4_end2,q5_end2),max(q6_end2,q7_end2)))'
.meas tran state_ok param='(ready_ns < 1.39e-6) * (q_high1 > 0.9*vdd) * (q_low2 < 0.1*vdd)'

* figures: the slower timed read, the costlier cycle, the smaller differential
.meas tran access1 param='max(max(max(q0_read1,q1_read1),max(q2_read1,q3_read1)),max(max(q4_read1,q5_read1),max(q6_read1,q7_read1)))-clk1'
.meas tran access2 param='max(max(max(q0_read2,q1_read2),max(q2_read2,q3_read2)),max(max(q4_read2,q5_read2),max(q6_read2,q7_read2)))-clk2'
.meas tran access_ns param='state_ok ? max(access1,access2)*1e9 : 1/0'
.meas tran energy_pj param='state_ok ? -min(charge1,charge2)*vdd*1e12 : 1/0'
.meas tran bl_diff_mv param='state_ok ? min(abs(bl_read1-blb_read1),abs(bl_read2-blb_read2))*1e3 : 1/0'
.meas tran dl_diff_mv param='state_ok ? min(abs(dl_read1-dlb_read1),abs(dl_read2-dlb_read2))*1e3 : 1/0'
.meas tran bl_stop_mv param='state_ok ? max(abs(bl_stop1-blb_stop1),abs(bl_stop2-blb_stop2))*1e3 : 1/0'
.meas tran sae_ns param='state_ok ? max(sae_rise1-clk1,sae_rise2-clk2)*1e9 : 1/0'
.meas tran sae_width_ns param='state_ok ? max(sae_fall1-sae_rise1,sae_fall2-sae_rise2)*1e9 : 1/0'

* Batch mode runs the .tran line; a run command here would evaluate the measures twice.
.control
set num_threads=1
.endc
.end
