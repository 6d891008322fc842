* elvore local clocks and sense timing
.subckt timing CLK CENL WENL CALL A0L LCLK PCH_N WLEN SAE WE SEL0 SEL1 VDD VSS

* input complements
XM1 clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LCLK NAND input
XM2 clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 cal_n CALL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 cal_n CALL VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 write WENL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 write WENL VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* active cycle: enabled or calibrating
XM7 active CENL active_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 active_s cal_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 active CENL VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 active cal_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read or calibration: the cycles that fire SAE
XM11 sense write sense_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 sense_s cal_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 sense write VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 sense cal_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* go = CLK and active, the common start of WLEN, WE and the SAE chain
XM15 go_n CLK go_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fans out to go and PCH_N
XM16 go_s active VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 go_n CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 go_n active VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 go go_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three gates and the chain
XM20 go go_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WLEN, held low in a calibration cycle and dropped once a read has fired SAE
XM21 wlen_n go wlen_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XM22 wlen_s1 cal_n wlen_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM23 wlen_s2 fired_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM24 wlen_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 wlen_n cal_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 wlen_n fired_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the wordline cut
XM27 WLEN wlen_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 wordline driver inputs, about 80 fF
XM28 WLEN wlen_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WE in a write cycle only
XM29 we_n go we_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XM30 we_s1 cal_n we_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM31 we_s2 write VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32 we_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM33 we_n cal_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM34 we_n write VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM35 WE we_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 write driver gates of 3 um
XM36 WE we_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica WLEN driver, a quarter of the real one with a quarter of its load
* It runs in read and calibration cycles alike, so calibration fires SAE as a read does.
XM37 rwlen_n go rwlen_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ three in series, as wlen_n
XM38 rwlen_s1 sense rwlen_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM39 rwlen_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ stands for fired_n
XM40 rwlen_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM41 rwlen_n sense VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM42 rwlen_n VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM43 rwlen rwlen_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM44 rwlen rwlen_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM45 VSS rwlen VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 inputs that make up four
XM46 VDD rwlen VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM47 VSS rwlen VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the WLEN wire

* Replica wordline driver, k times the size of wldrv, with SAE as its wordline. SAE carries
* about k wordlines of load, so it rises with the far wordline; the SAE driver's pfet sets
* the interval between them. done_n ends the pulse.
XM48 sae_n rwlen sae_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series, as wldrv
XM49 sae_s1 done_n sae_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM50 sae_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM51 sae_n rwlen VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM52 sae_n done_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM53 sae_n VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM54 SAE sae_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 8 amplifier tails and wire
XM55 SAE sae_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=7.0 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sets the interval from the far wordline to SAE

* fired: set by SAE, held until go falls
XM56 fired_n SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM57 fired_n fired VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM58 fired_n SAE fired_s VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XM59 fired_s fired VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM60 fired fired_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM61 fired go_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM62 fired fired_n reset_s VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XM63 reset_s go_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAE pulse width: done_n follows fired_n through the chain
XM64 chain1 fired_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the SAE pulse
XM65 chain1 fired_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM66 chain2 chain1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM67 chain2 chain1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM68 chain3 chain2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM69 chain3 chain2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM70 chain4 chain3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM71 chain4 chain3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM72 chain5 chain4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM73 chain5 chain4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM74 done_n chain5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM75 done_n chain5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* idle once WLEN and WE are both low, delayed to cover the wordline fall
XM76 idle WLEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM77 idle WE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM78 idle WLEN idle_s VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XM79 idle_s WE VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM80 idle_n idle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM81 idle_n idle VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM82 idle_delayed idle_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM83 idle_delayed idle_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM84 idle_delayed_n idle_delayed VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM85 idle_delayed_n idle_delayed VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM86 idle_late idle_delayed_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two large NAND inputs
XM87 idle_late idle_delayed_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PCH_N high while go, or until the cycle is idle
XM88 PCH_N idle_late pch_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 48 precharge gates, about 65 fF
XM89 pch_s go_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM90 PCH_N go_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ precharge off before the wordline rises
XM91 PCH_N idle_late VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LCLK high while CLK, or until precharge is back on
XM92 pch_on PCH_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM93 pch_on PCH_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby
XM94 pch_on_n pch_on VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM95 pch_on_n pch_on VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM96 pch_on_late pch_on_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM97 pch_on_late pch_on_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM98 LCLK pch_on_late lclk_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 input latches
XM99 lclk_s clk_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM100 LCLK clk_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM101 LCLK pch_on_late VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column select
XM102 a0_n A0L VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM103 a0_n A0L VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM104 SEL0 A0L VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 column muxes
XM105 SEL0 A0L VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM106 SEL1 a0_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 column muxes
XM107 SEL1 a0_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends timing
