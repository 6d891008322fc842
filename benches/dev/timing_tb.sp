* elvore timing block and row path, development deck
* Run from the repository root with ngspice -b. Another corner changes the .lib
* section, .temp and vdd below (ss 0 C 1.62 V, ff 70 C 1.98 V).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* This deck runs outside signoff, so it sets its own supply and wire scale.
.param vdd=1.8
.param wire_scale=1.0

.include cells/bitcell.spice
.include cells/precharge.spice
.include cells/colmux.spice
.include cells/wdriver.spice
.include cells/senseamp.spice
.include cells/outlatch.spice
.include cells/inlatch.spice
.include cells/predec.spice
.include cells/wldrv.spice
.include cells/timing.spice
.include netlist/colslice.spice

vsupply vdd 0 {vdd}

* clock, 10 MHz, first rise at 20 ns
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
rclk clk_source clk 1k

* Cycles and the inputs they latch, which change 1 ns after each rise:
* 20 ns read word 11, 120 ns write word 20, 220 ns calibration with row 5 addressed,
* 320 ns idle, 420 ns write 0x5A to word 11, 520 ns read word 11.
va0 a0_source 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 121n 0 121.1n {vdd})
va1 a1_source 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 121n 0 121.1n {vdd})
va2 a2_source 0 pwl(0 0 21n 0 21.1n {vdd} 121n {vdd} 121.1n 0)
va3 a3_source 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 121n 0 121.1n {vdd})
va4 a4_source 0 pwl(0 0 21n 0 21.1n {vdd} 121n {vdd} 121.1n 0)
vcen cen_source 0 pwl(0 0 121n 0 121.1n {vdd} 321n {vdd} 321.1n 0 521n 0 521.1n {vdd})
vwen wen_source 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 121n 0 121.1n {vdd} 321n {vdd} 321.1n 0 421n 0 421.1n {vdd})
vcal cal_source 0 pwl(0 0 121n 0 121.1n {vdd} 221n {vdd} 221.1n 0)
ra0 a0_source a0 1k
ra1 a1_source a1 1k
ra2 a2_source a2 1k
ra3 a3_source a3 1k
ra4 a4_source a4 1k
rcen cen_source cen 1k
rwen wen_source wen 1k
rcal cal_source cal 1k

* data 0x5A
vhigh data_high 0 {vdd}
rd0 0 d0 1k
rd1 data_high d1 1k
rd2 0 d2 1k
rd3 data_high d3 1k
rd4 data_high d4 1k
rd5 0 d5 1k
rd6 data_high d6 1k
rd7 0 d7 1k

* input latches
xlatch_a0 a0 lclk a0l vdd 0 inlatch
xlatch_a1 a1 lclk a1l vdd 0 inlatch
xlatch_a2 a2 lclk a2l vdd 0 inlatch
xlatch_a3 a3 lclk a3l vdd 0 inlatch
xlatch_a4 a4 lclk a4l vdd 0 inlatch
xlatch_cen cen lclk cenl vdd 0 inlatch
xlatch_wen wen lclk wenl vdd 0 inlatch
xlatch_cal cal lclk call vdd 0 inlatch
xlatch_d0 d0 lclk dq0 vdd 0 inlatch
xlatch_d1 d1 lclk dq1 vdd 0 inlatch
xlatch_d2 d2 lclk dq2 vdd 0 inlatch
xlatch_d3 d3 lclk dq3 vdd 0 inlatch
xlatch_d4 d4 lclk dq4 vdd 0 inlatch
xlatch_d5 d5 lclk dq5 vdd 0 inlatch
xlatch_d6 d6 lclk dq6 vdd 0 inlatch
xlatch_d7 d7 lclk dq7 vdd 0 inlatch

xtiming clk cenl wenl call a0l lclk pch_n wlen sae we sel0 sel1 vdd 0 timing

* estimated control wires
clclk lclk 0 15f
cpch pch_n 0 15f
cwlen wlen 0 10f
csae sae 0 15f
cwe we 0 10f
csel0 sel0 0 10f
csel1 sel1 0 10f

* row decoder, row = A[4:1]
xpredec_low a2l a1l low3 low2 low1 low0 vdd 0 predec
xpredec_high a4l a3l high3 high2 high1 high0 vdd 0 predec
xrow0 low0 high0 wlen wl0 vdd 0 wldrv
xrow1 low1 high0 wlen wl1 vdd 0 wldrv
xrow2 low2 high0 wlen wl2 vdd 0 wldrv
xrow3 low3 high0 wlen wl3 vdd 0 wldrv
xrow4 low0 high1 wlen wl4 vdd 0 wldrv
xrow5 low1 high1 wlen wl5 vdd 0 wldrv
xrow6 low2 high1 wlen wl6 vdd 0 wldrv
xrow7 low3 high1 wlen wl7 vdd 0 wldrv
xrow8 low0 high2 wlen wl8 vdd 0 wldrv
xrow9 low1 high2 wlen wl9 vdd 0 wldrv
xrow10 low2 high2 wlen wl10 vdd 0 wldrv
xrow11 low3 high2 wlen wl11 vdd 0 wldrv
xrow12 low0 high3 wlen wl12 vdd 0 wldrv
xrow13 low1 high3 wlen wl13 vdd 0 wldrv
xrow14 low2 high3 wlen wl14 vdd 0 wldrv
xrow15 low3 high3 wlen wl15 vdd 0 wldrv

* Row 5 carries 16 real cells, the other rows an equivalent 30 fF each
* (32 access gates and 10 fF of wire).
cwl0 wl0 0 30f
cwl1 wl1 0 30f
cwl2 wl2 0 30f
cwl3 wl3 0 30f
cwl4 wl4 0 30f
cwl6 wl6 0 30f
cwl7 wl7 0 30f
cwl8 wl8 0 30f
cwl9 wl9 0 30f
cwl10 wl10 0 30f
cwl11 wl11 0 30f
cwl12 wl12 0 30f
cwl13 wl13 0 30f
cwl14 wl14 0 30f
cwl15 wl15 0 30f

* row 5 wordline wire, 16 segments
rw1 wl5 wl5_1 20
rw2 wl5_1 wl5_2 20
rw3 wl5_2 wl5_3 20
rw4 wl5_3 wl5_4 20
rw5 wl5_4 wl5_5 20
rw6 wl5_5 wl5_6 20
rw7 wl5_6 wl5_7 20
rw8 wl5_7 wl5_8 20
rw9 wl5_8 wl5_9 20
rw10 wl5_9 wl5_10 20
rw11 wl5_10 wl5_11 20
rw12 wl5_11 wl5_12 20
rw13 wl5_12 wl5_13 20
rw14 wl5_13 wl5_14 20
rw15 wl5_14 wl5_15 20
rw16 wl5_15 wl5_16 20
cw1 wl5_1 0 0.625f
cw2 wl5_2 0 0.625f
cw3 wl5_3 0 0.625f
cw4 wl5_4 0 0.625f
cw5 wl5_5 0 0.625f
cw6 wl5_6 0 0.625f
cw7 wl5_7 0 0.625f
cw8 wl5_8 0 0.625f
cw9 wl5_9 0 0.625f
cw10 wl5_10 0 0.625f
cw11 wl5_11 0 0.625f
cw12 wl5_12 0 0.625f
cw13 wl5_13 0 0.625f
cw14 wl5_14 0 0.625f
cw15 wl5_15 0 0.625f
cw16 wl5_16 0 0.625f

* row 5 cells, column 15 at the far end
xcell0 bl0 blb0 wl5_1 vdd 0 q0 qb0 bitcell
xcell1 bl1 blb1 wl5_2 vdd 0 q1 qb1 bitcell
xcell2 bl2 blb2 wl5_3 vdd 0 q2 qb2 bitcell
xcell3 bl3 blb3 wl5_4 vdd 0 q3 qb3 bitcell
xcell4 bl4 blb4 wl5_5 vdd 0 q4 qb4 bitcell
xcell5 bl5 blb5 wl5_6 vdd 0 q5 qb5 bitcell
xcell6 bl6 blb6 wl5_7 vdd 0 q6 qb6 bitcell
xcell7 bl7 blb7 wl5_8 vdd 0 q7 qb7 bitcell
xcell8 bl8 blb8 wl5_9 vdd 0 q8 qb8 bitcell
xcell9 bl9 blb9 wl5_10 vdd 0 q9 qb9 bitcell
xcell10 bl10 blb10 wl5_11 vdd 0 q10 qb10 bitcell
xcell11 bl11 blb11 wl5_12 vdd 0 q11 qb11 bitcell
xcell12 bl12 blb12 wl5_13 vdd 0 q12 qb12 bitcell
xcell13 bl13 blb13 wl5_14 vdd 0 q13 qb13 bitcell
xcell14 bl14 blb14 wl5_15 vdd 0 q14 qb14 bitcell
xcell15 bl15 blb15 wl5_16 vdd 0 q15 qb15 bitcell

* Word 10 (even columns) starts at 0x00 and word 11 (odd columns) at 0xFF.
.ic v(q0)=0 v(qb0)={vdd} v(q2)=0 v(qb2)={vdd} v(q4)=0 v(qb4)={vdd} v(q6)=0 v(qb6)={vdd}
.ic v(q8)=0 v(qb8)={vdd} v(q10)=0 v(qb10)={vdd} v(q12)=0 v(qb12)={vdd} v(q14)=0 v(qb14)={vdd}
.ic v(q1)={vdd} v(qb1)=0 v(q3)={vdd} v(qb3)=0 v(q5)={vdd} v(qb5)=0 v(q7)={vdd} v(qb7)=0
.ic v(q9)={vdd} v(qb9)=0 v(q11)={vdd} v(qb11)=0 v(q13)={vdd} v(qb13)=0 v(q15)={vdd} v(qb15)=0

* Bitline capacitance beyond the one cell, precharge and mux that are instantiated
* (15 more drains and the wire), to reach about 24 fF with DL and the amplifier.
cbl0 bl0 0 11f
cbl1 bl1 0 11f
cbl2 bl2 0 11f
cbl3 bl3 0 11f
cbl4 bl4 0 11f
cbl5 bl5 0 11f
cbl6 bl6 0 11f
cbl7 bl7 0 11f
cbl8 bl8 0 11f
cbl9 bl9 0 11f
cbl10 bl10 0 11f
cbl11 bl11 0 11f
cbl12 bl12 0 11f
cbl13 bl13 0 11f
cbl14 bl14 0 11f
cbl15 bl15 0 11f
cblb0 blb0 0 11f
cblb1 blb1 0 11f
cblb2 blb2 0 11f
cblb3 blb3 0 11f
cblb4 blb4 0 11f
cblb5 blb5 0 11f
cblb6 blb6 0 11f
cblb7 blb7 0 11f
cblb8 blb8 0 11f
cblb9 blb9 0 11f
cblb10 blb10 0 11f
cblb11 blb11 0 11f
cblb12 blb12 0 11f
cblb13 blb13 0 11f
cblb14 blb14 0 11f
cblb15 blb15 0 11f

* column slices with zero trim
xslice0 bl0 blb0 bl1 blb1 pch_n sel0 sel1 we dq0 sae 0 0 0 0 0 0 dout0 vdd 0 colslice
xslice1 bl2 blb2 bl3 blb3 pch_n sel0 sel1 we dq1 sae 0 0 0 0 0 0 dout1 vdd 0 colslice
xslice2 bl4 blb4 bl5 blb5 pch_n sel0 sel1 we dq2 sae 0 0 0 0 0 0 dout2 vdd 0 colslice
xslice3 bl6 blb6 bl7 blb7 pch_n sel0 sel1 we dq3 sae 0 0 0 0 0 0 dout3 vdd 0 colslice
xslice4 bl8 blb8 bl9 blb9 pch_n sel0 sel1 we dq4 sae 0 0 0 0 0 0 dout4 vdd 0 colslice
xslice5 bl10 blb10 bl11 blb11 pch_n sel0 sel1 we dq5 sae 0 0 0 0 0 0 dout5 vdd 0 colslice
xslice6 bl12 blb12 bl13 blb13 pch_n sel0 sel1 we dq6 sae 0 0 0 0 0 0 dout6 vdd 0 colslice
xslice7 bl14 blb14 bl15 blb15 pch_n sel0 sel1 we dq7 sae 0 0 0 0 0 0 dout7 vdd 0 colslice
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f

* Standby leakage: one timing block, wordline driver and input latch on their own
* supplies, with the clock stopped low, in two opposite input states.
vleak_a timing_supply_a 0 {vdd}
vleak_b timing_supply_b 0 {vdd}
vleak_wa row_supply_a 0 {vdd}
vleak_wb row_supply_b 0 {vdd}
vleak_la latch_supply_a 0 {vdd}
vleak_lb latch_supply_b 0 {vdd}
rleak_clk_a 0 sa_clk 1k
rleak_cen_a vdd sa_cenl 1k
rleak_wen_a vdd sa_wenl 1k
rleak_cal_a 0 sa_call 1k
rleak_a0_a 0 sa_a0l 1k
rleak_pa_a vdd sa_pa 1k
rleak_pb_a vdd sa_pb 1k
rleak_d_a vdd sa_d 1k
rleak_clk_b 0 sb_clk 1k
rleak_cen_b 0 sb_cenl 1k
rleak_wen_b 0 sb_wenl 1k
rleak_cal_b vdd sb_call 1k
rleak_a0_b vdd sb_a0l 1k
rleak_pa_b 0 sb_pa 1k
rleak_pb_b 0 sb_pb 1k
rleak_d_b 0 sb_d 1k
xleak_timing_a sa_clk sa_cenl sa_wenl sa_call sa_a0l sa_lclk sa_pch_n sa_wlen sa_sae sa_we sa_sel0 sa_sel1 timing_supply_a 0 timing
xleak_row_a sa_pa sa_pb sa_wlen sa_wl row_supply_a 0 wldrv
xleak_latch_a sa_d sa_lclk sa_q latch_supply_a 0 inlatch
xleak_timing_b sb_clk sb_cenl sb_wenl sb_call sb_a0l sb_lclk sb_pch_n sb_wlen sb_sae sb_we sb_sel0 sb_sel1 timing_supply_b 0 timing
xleak_row_b sb_pa sb_pb sb_wlen sb_wl row_supply_b 0 wldrv
xleak_latch_b sb_d sb_lclk sb_q latch_supply_b 0 inlatch
cleak_wl_a sa_wl 0 30f
cleak_wl_b sb_wl 0 30f

.control
set num_threads=1
save clk lclk pch_n wlen sae we sel0 sel1 wl5 wl5_16 wl10 bl15 blb15 xslice7.dl xslice7.dlb
save a1 a1l low1 high1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
save vleak_a#branch vleak_b#branch vleak_wa#branch vleak_wb#branch vleak_la#branch vleak_lb#branch
tran 10p 600n 0 0.5n

meas tran supply find v(clk) at=60n
let half = supply/2
let bad = 0

* sentinels: a measure that finds no event keeps -1
let clk_to_lclk = -1
let clk_to_pch = -1
let clk_to_wl = -1
let clk_to_sae = -1
let wl_to_sae = -1
let bl_at_sae = -1
let dl_at_sae = -1
let fall_to_wl = -1
let wl_to_pch = -1
let wlen_to_lclk = -1
let clk_to_we = -1
let we_to_lclk = -1
let clk_to_wl10 = -1
let cal_clk_to_sae = -1
let clk_to_wl_6 = -1
let clk_to_sae_6 = -1
let wl_to_sae_6 = -1
let bl_at_sae_6 = -1
let open_to_low1 = -1

* read, first cycle
let bl_diff = v(bl15) - v(blb15)
let dl_diff = v(xslice7.dl) - v(xslice7.dlb)
meas tran clk_to_lclk trig v(clk) val=$&half rise=1 targ v(lclk) val=$&half rise=1
meas tran clk_to_pch trig v(clk) val=$&half rise=1 targ v(pch_n) val=$&half rise=1
meas tran clk_to_wl trig v(clk) val=$&half rise=1 targ v(wl5_16) val=$&half rise=1
meas tran clk_to_sae trig v(clk) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran wl_to_sae trig v(wl5_16) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran bl_at_sae find bl_diff when v(sae)=$&half rise=1
meas tran dl_at_sae find dl_diff when v(sae)=$&half rise=1
meas tran fall_to_wl trig v(clk) val=$&half fall=1 targ v(wl5_16) val=$&half fall=1
meas tran wl_to_pch trig v(wl5_16) val=$&half fall=1 targ v(pch_n) val=$&half fall=1
meas tran wlen_to_lclk trig v(wlen) val=$&half fall=1 targ v(lclk) val=$&half fall=1

* write, second cycle
meas tran clk_to_we trig v(clk) val=$&half rise=2 targ v(we) val=$&half rise=1
meas tran we_to_lclk trig v(we) val=$&half fall=1 targ v(lclk) val=$&half fall=2
meas tran clk_to_wl10 trig v(clk) val=$&half rise=2 targ v(wl10) val=$&half rise=1

* calibration, third cycle
meas tran cal_clk_to_sae trig v(clk) val=$&half rise=3 targ v(sae) val=$&half rise=2

* read after the write, sixth cycle
meas tran clk_to_wl_6 trig v(clk) val=$&half rise=6 targ v(wl5_16) val=$&half rise=3
meas tran clk_to_sae_6 trig v(clk) val=$&half rise=6 targ v(sae) val=$&half rise=3
meas tran wl_to_sae_6 trig v(wl5_16) val=$&half rise=3 targ v(sae) val=$&half rise=3
meas tran bl_at_sae_6 find bl_diff when v(sae)=$&half rise=3

* The address changed while the latches were closed, so it reaches the predecoder
* only after LCLK falls.
meas tran open_to_low1 trig v(lclk) val=$&half fall=1 targ v(low1) val=$&half fall=1

* Precharge must be off before the wordline turns on, and the wordline off before
* precharge returns. Both are taken between 10% and 90% points.
let low_level = supply * 0.1
let high_level = supply * 0.9
let pch_off = -1
let wl_on = -1
let wl_off = -1
let pch_on = -1
meas tran pch_off when v(pch_n)=$&high_level rise=1
meas tran wl_on when v(wl5)=$&low_level rise=1
meas tran wl_off when v(wl5_16)=$&low_level fall=1
meas tran pch_on when v(pch_n)=$&high_level fall=1
let pch_off_to_wl_on = wl_on - pch_off
let wl_off_to_pch_on = pch_on - wl_off

* levels that must stay low
meas tran wl10_in_read max v(wl10) from=20n to=70n
meas tran we_in_read max v(we) from=20n to=72n
meas tran wl5_in_write max v(wl5) from=120n to=172n
meas tran wlen_in_cal max v(wlen) from=220n to=272n
meas tran wl5_in_cal max v(wl5) from=220n to=272n
meas tran we_in_cal max v(we) from=220n to=272n
meas tran pch_in_idle max v(pch_n) from=320n to=372n
meas tran sae_in_idle max v(sae) from=320n to=372n
meas tran wlen_in_idle max v(wlen) from=320n to=372n
meas tran sae_in_write max v(sae) from=420n to=472n

* data out after each read
let word_first = 0
let word_last = 0
meas tran first0 find v(dout0) at=115n
meas tran first1 find v(dout1) at=115n
meas tran first2 find v(dout2) at=115n
meas tran first3 find v(dout3) at=115n
meas tran first4 find v(dout4) at=115n
meas tran first5 find v(dout5) at=115n
meas tran first6 find v(dout6) at=115n
meas tran first7 find v(dout7) at=115n
meas tran last0 find v(dout0) at=595n
meas tran last1 find v(dout1) at=595n
meas tran last2 find v(dout2) at=595n
meas tran last3 find v(dout3) at=595n
meas tran last4 find v(dout4) at=595n
meas tran last5 find v(dout5) at=595n
meas tran last6 find v(dout6) at=595n
meas tran last7 find v(dout7) at=595n
let word_first = (first0 gt half) + 2*(first1 gt half) + 4*(first2 gt half) + 8*(first3 gt half) + 16*(first4 gt half) + 32*(first5 gt half) + 64*(first6 gt half) + 128*(first7 gt half)
let word_last = (last0 gt half) + 2*(last1 gt half) + 4*(last2 gt half) + 8*(last3 gt half) + 16*(last4 gt half) + 32*(last5 gt half) + 64*(last6 gt half) + 128*(last7 gt half)

* standby leakage
meas tran leak_timing_a avg vleak_a#branch from=560n to=600n
meas tran leak_timing_b avg vleak_b#branch from=560n to=600n
meas tran leak_row_a avg vleak_wa#branch from=560n to=600n
meas tran leak_row_b avg vleak_wb#branch from=560n to=600n
meas tran leak_latch_a avg vleak_la#branch from=560n to=600n
meas tran leak_latch_b avg vleak_lb#branch from=560n to=600n
let standby_a = -(leak_timing_a + leak_row_a + leak_latch_a)
let standby_b = -(leak_timing_b + leak_row_b + leak_latch_b)

* report
foreach name clk_to_lclk clk_to_pch clk_to_wl clk_to_sae wl_to_sae fall_to_wl wl_to_pch wlen_to_lclk clk_to_we we_to_lclk clk_to_wl10 cal_clk_to_sae clk_to_wl_6 clk_to_sae_6 wl_to_sae_6 open_to_low1
  let value = $name
  if value = -1
    echo missing $name
    let bad = bad + 1
  else
    let value_ns = value * 1e9
    echo {$name}_ns = $&value_ns
  end
end
foreach name pch_off wl_on wl_off pch_on
  let value = $name
  if value = -1
    echo missing $name
    let bad = bad + 1
  end
end
let value_ns = pch_off_to_wl_on * 1e9
echo pch_off_to_wl_on_ns = $&value_ns
let value_ns = wl_off_to_pch_on * 1e9
echo wl_off_to_pch_on_ns = $&value_ns
if wl_off_to_pch_on lt 0
  echo fail wl_off_to_pch_on
  let bad = bad + 1
end
foreach name bl_at_sae dl_at_sae bl_at_sae_6
  let value = $name
  if value = -1
    echo missing $name
    let bad = bad + 1
  else
    let value_mv = value * 1e3
    echo {$name}_mv = $&value_mv
  end
end
foreach name wl10_in_read we_in_read wl5_in_write wlen_in_cal wl5_in_cal we_in_cal pch_in_idle sae_in_idle wlen_in_idle sae_in_write
  let value_mv = $name * 1e3
  echo {$name}_mv = $&value_mv
  if $name gt 0.1 * supply
    echo fail $name
    let bad = bad + 1
  end
end
echo word_after_first_read = $&word_first
echo word_after_last_read = $&word_last
if word_first <> 255
  echo fail word_after_first_read
  let bad = bad + 1
end
if word_last <> 90
  echo fail word_after_last_read
  let bad = bad + 1
end
let value_ua = -leak_timing_a * 1e6
echo standby_timing_a_ua = $&value_ua
let value_ua = -leak_row_a * 1e6
echo standby_wldrv_a_ua = $&value_ua
let value_ua = -leak_latch_a * 1e6
echo standby_inlatch_a_ua = $&value_ua
let value_ua = -leak_timing_b * 1e6
echo standby_timing_b_ua = $&value_ua
let value_ua = -leak_row_b * 1e6
echo standby_wldrv_b_ua = $&value_ua
let value_ua = -leak_latch_b * 1e6
echo standby_inlatch_b_ua = $&value_ua
let standby_a_ua = standby_a * 1e6
let standby_b_ua = standby_b * 1e6
echo standby_state_a_ua = $&standby_a_ua
echo standby_state_b_ua = $&standby_b_ua
if wl_to_sae lt 0.3n
  echo fail wl_to_sae
  let bad = bad + 1
end
if wl_to_sae_6 lt 0.3n
  echo fail wl_to_sae_6
  let bad = bad + 1
end
if bad gt 0
  echo failures = $&bad
  quit 1
end
echo failures = 0
.endc

.end
