* Elvore read timing, development deck: the core without its controller, at 25 MHz
.options klu
.include "$ROOT/netlist/array.spice"
.include "$ROOT/netlist/colslice.spice"
.include "$ROOT/netlist/core.spice"

vdd vdd 0 pwl(0 0 20n {vdd})
vddb vddb 0 pwl(0 0 20n {vdd})

* one calibration cycle at 100 ns, then the read bench's writes and reads of words 29 and 31
vclk clk_src 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 19.8n 40n)
vcen cen_src 0 pwl(0 {1*vdd} 101.0n {1*vdd} 101.2n {0*vdd})
vwen wen_src 0 pwl(0 {0*vdd} 181.0n {0*vdd} 181.2n {1*vdd} 261.0n {1*vdd} 261.2n {0*vdd} 341.0n {0*vdd} 341.2n {1*vdd})
va0 a0_src 0 pwl(0 {0*vdd} 101.0n {0*vdd} 101.2n {1*vdd})
va1 a1_src 0 pwl(0 {0*vdd} 101.0n {0*vdd} 101.2n {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 221.0n {0*vdd} 221.2n {1*vdd} 301.0n {1*vdd} 301.2n {0*vdd} 381.0n {0*vdd} 381.2n {1*vdd})
va2 a2_src 0 pwl(0 {0*vdd} 101.0n {0*vdd} 101.2n {1*vdd})
va3 a3_src 0 pwl(0 {0*vdd} 101.0n {0*vdd} 101.2n {1*vdd})
va4 a4_src 0 pwl(0 {0*vdd} 101.0n {0*vdd} 101.2n {1*vdd})
vd0 d0_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd1 d1_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd2 d2_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd3 d3_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd4 d4_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd5 d5_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd6 d6_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vd7 d7_src 0 pwl(0 {1*vdd} 141.0n {1*vdd} 141.2n {0*vdd} 301.0n {0*vdd} 301.2n {1*vdd})
vcal cal_src 0 pwl(0 {1*vdd} 101.0n {1*vdd} 101.2n {0*vdd})
xdrive_clk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xdrive_cen cen_src 0 0 vddb vddb cen sky130_fd_sc_hd__buf_4
xdrive_wen wen_src 0 0 vddb vddb wen sky130_fd_sc_hd__buf_4
xdrive_a0 a0_src 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_4
xdrive_a1 a1_src 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_4
xdrive_a2 a2_src 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_4
xdrive_a3 a3_src 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_4
xdrive_a4 a4_src 0 0 vddb vddb a4 sky130_fd_sc_hd__buf_4
xdrive_d0 d0_src 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_4
xdrive_d1 d1_src 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_4
xdrive_d2 d2_src 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_4
xdrive_d3 d3_src 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_4
xdrive_d4 d4_src 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_4
xdrive_d5 d5_src 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_4
xdrive_d6 d6_src 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_4
xdrive_d7 d7_src 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_4
xdrive_cal cal_src 0 0 vddb vddb cal sky130_fd_sc_hd__buf_4

* each Q drives a kit buffer and 10 fF
xload_q0 q0 0 0 vddb vddb q0_out sky130_fd_sc_hd__buf_1
cload_q0 q0 0 10f
xload_q1 q1 0 0 vddb vddb q1_out sky130_fd_sc_hd__buf_1
cload_q1 q1 0 10f
xload_q2 q2 0 0 vddb vddb q2_out sky130_fd_sc_hd__buf_1
cload_q2 q2 0 10f
xload_q3 q3 0 0 vddb vddb q3_out sky130_fd_sc_hd__buf_1
cload_q3 q3 0 10f
xload_q4 q4 0 0 vddb vddb q4_out sky130_fd_sc_hd__buf_1
cload_q4 q4 0 10f
xload_q5 q5 0 0 vddb vddb q5_out sky130_fd_sc_hd__buf_1
cload_q5 q5 0 10f
xload_q6 q6 0 0 vddb vddb q6_out sky130_fd_sc_hd__buf_1
cload_q6 q6 0 10f
xload_q7 q7 0 0 vddb vddb q7_out sky130_fd_sc_hd__buf_1
cload_q7 q7 0 10f

* trim codes at zero, centring legs off
xcore clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 cal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 core

.save v(clk) v(q7) v(q0) i(vdd)
.save v(xcore.wl15) v(xcore.wl0) v(xcore.wlen) v(xcore.sae) v(xcore.pch_n) v(xcore.lclk) v(xcore.we)
.save v(xcore.bl15) v(xcore.blb15) v(xcore.xslice7.dl) v(xcore.xslice7.dlb) v(xcore.xtiming.rwlen) v(xcore.xtiming.fired_n)
.save v(xcore.xslice7.out) v(xcore.xslice7.outb) v(xcore.xslice7.xol.qi) v(xcore.xslice7.xol.qib)
.save v(xcore.sae7) v(xcore.xtiming.wlen_n) v(xcore.xtiming.rwl) v(xcore.xtiming.rbl) v(xcore.xtiming.done_n) v(xcore.xtiming.cut) v(xcore.xwl15.wlb) v(xcore.vbn) v(xcore.xslice7.xsa.x) v(xcore.xslice7.xsa.y) v(xcore.xslice7.xsa.tail)

* calibration cycle: SAE fires, every wordline stays low
.meas tran cal_sae when v(xcore.sae)='vdd/2' rise=1 from=98n to=119n
.meas tran cal_saeoff when v(xcore.sae)='vdd/2' fall=1 from=98n to=119n
.meas tran cal_rwlen when v(xcore.xtiming.rwlen)='vdd/2' rise=1 from=98n to=119n
.meas tran cal_wl0_max max v(xcore.wl0) from=98n to=140n
.meas tran cal_wlen_max max v(xcore.wlen) from=98n to=140n
.meas tran cal_pulse_ps param='(cal_saeoff-cal_sae)*1e12'
.meas tran cal_rwlen_sae_ps param='(cal_sae-cal_rwlen)*1e12'

* read of word 31 at 260 ns, bit 7 = 1
.meas tran r31a_clk when v(clk)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_wl when v(xcore.wl15)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_rwlen when v(xcore.xtiming.rwlen)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_sae when v(xcore.sae)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_saeoff when v(xcore.sae)='vdd/2' fall=1 from=258n to=279n
.meas tran r31a_wloff when v(xcore.wl15)='vdd/2' fall=1 from=258n to=279n
.meas tran r31a_bl find v(xcore.bl15) when v(xcore.sae)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_blb find v(xcore.blb15) when v(xcore.sae)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_blmin min v(xcore.bl15) from=258n to=280n
.meas tran r31a_blbmin min v(xcore.blb15) from=258n to=280n
.meas tran r31a_q7 when v(q7)='vdd/2' rise=1 from=258n to=279n
.meas tran r31a_qi when v(xcore.xslice7.xol.qi)='vdd/2' cross=1 from=258n to=279n
.meas tran r31a_interval_ps param='(r31a_sae-r31a_wl)*1e12'
.meas tran r31a_pulse_ps param='(r31a_saeoff-r31a_sae)*1e12'
.meas tran r31a_latch_ps param='(r31a_qi-r31a_sae)*1e12'
.meas tran r31a_diff_mv param='(r31a_bl-r31a_blb)*1e3'
.meas tran r31a_access_ns param='(r31a_q7-r31a_clk)*1e9'
.meas tran r31a_cut_ps param='(r31a_wloff-r31a_sae)*1e12'
.meas tran r31a_charge integ i(vdd) from=260n to=300n
.meas tran r31a_energy_pj param='-r31a_charge*vdd*1e12'

* read of word 31 at 420 ns, bit 7 = 0
.meas tran r31b_clk when v(clk)='vdd/2' rise=1 from=418n to=439n
.meas tran r31b_wl when v(xcore.wl15)='vdd/2' rise=1 from=418n to=439n
.meas tran r31b_rwlen when v(xcore.xtiming.rwlen)='vdd/2' rise=1 from=418n to=439n
.meas tran r31b_sae when v(xcore.sae)='vdd/2' rise=1 from=418n to=439n
.meas tran r31b_saeoff when v(xcore.sae)='vdd/2' fall=1 from=418n to=439n
.meas tran r31b_wloff when v(xcore.wl15)='vdd/2' fall=1 from=418n to=439n
.meas tran r31b_bl find v(xcore.bl15) when v(xcore.sae)='vdd/2' rise=1 from=418n to=439n
.meas tran r31b_blb find v(xcore.blb15) when v(xcore.sae)='vdd/2' rise=1 from=418n to=439n
.meas tran r31b_blmin min v(xcore.bl15) from=418n to=440n
.meas tran r31b_blbmin min v(xcore.blb15) from=418n to=440n
.meas tran r31b_q7 when v(q7)='vdd/2' fall=1 from=418n to=439n
.meas tran r31b_qi when v(xcore.xslice7.xol.qi)='vdd/2' cross=1 from=418n to=439n
.meas tran r31b_interval_ps param='(r31b_sae-r31b_wl)*1e12'
.meas tran r31b_pulse_ps param='(r31b_saeoff-r31b_sae)*1e12'
.meas tran r31b_latch_ps param='(r31b_qi-r31b_sae)*1e12'
.meas tran r31b_diff_mv param='(r31b_bl-r31b_blb)*1e3'
.meas tran r31b_access_ns param='(r31b_q7-r31b_clk)*1e9'
.meas tran r31b_cut_ps param='(r31b_wloff-r31b_sae)*1e12'
.meas tran r31b_charge integ i(vdd) from=420n to=460n
.meas tran r31b_energy_pj param='-r31b_charge*vdd*1e12'

* clock fall of the first write: wordline off, then precharge, then the latches
.meas tran w_wloff when v(xcore.wl15)='0.1*vdd' fall=1 from=159n to=165n
.meas tran w_pch when v(xcore.pch_n)='0.9*vdd' fall=1 from=159n to=165n
.meas tran w_lclk when v(xcore.lclk)='0.9*vdd' fall=1 from=159n to=165n
.meas tran w_wl_pch_ps param='(w_pch-w_wloff)*1e12'
.meas tran w_pch_lclk_ps param='(w_lclk-w_pch)*1e12'
* clock fall of a read
.meas tran r_pch when v(xcore.pch_n)='0.9*vdd' fall=1 from=279n to=285n
.meas tran r_lclk when v(xcore.lclk)='0.9*vdd' fall=1 from=279n to=285n
.meas tran r_pch_lclk_ps param='(r_lclk-r_pch)*1e12'

.tran 0.1n 460n 0 2n

.control
set num_threads=1
.endc
.end
