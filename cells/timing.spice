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

* WLEN, held low in a calibration cycle
XM21 wlen_n go wlen_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 wlen_s cal_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 wlen_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 wlen_n cal_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 WLEN wlen_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 wordline driver inputs, about 80 fF
XM26 WLEN wlen_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WE in a write cycle only
XM27 we_n go we_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XM28 we_s1 cal_n we_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM29 we_s2 write VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 we_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM31 we_n cal_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM32 we_n write VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM33 WE we_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 write driver gates of 3 um
XM34 WE we_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SAE delay chain
* Long channels set the delay with few stages. The chain starts at go, not at WLEN, so
* a calibration cycle fires SAE exactly as a read does.
XM35 chain1 go VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the WL to SAE interval
XM36 chain1 go VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM37 chain2 chain1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM38 chain2 chain1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM39 chain3 chain2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 chain3 chain2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM41 chain4 chain3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM42 chain4 chain3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM43 chain5 chain4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM44 chain5 chain4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM45 chain6 chain5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM46 chain6 chain5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAE: go in the gate drops it at once when CLK falls
XM47 sae_n chain6 sae_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XM48 sae_s1 go sae_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM49 sae_s2 sense VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM50 sae_n chain6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM51 sae_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM52 sae_n sense VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM53 SAE sae_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 amplifier tails of 4 um and wire
XM54 SAE sae_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58

* idle once WLEN and WE are both low, delayed to cover the wordline fall
XM55 idle WLEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM56 idle WE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM57 idle WLEN idle_s VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XM58 idle_s WE VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM59 idle_n idle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM60 idle_n idle VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM61 idle_delayed idle_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM62 idle_delayed idle_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM63 idle_delayed_n idle_delayed VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM64 idle_delayed_n idle_delayed VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM65 idle_late idle_delayed_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two large NAND inputs
XM66 idle_late idle_delayed_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PCH_N high while go, or until the cycle is idle
XM67 PCH_N idle_late pch_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 48 precharge gates, about 65 fF
XM68 pch_s go_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM69 PCH_N go_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ precharge off before the wordline rises
XM70 PCH_N idle_late VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LCLK high while CLK, or until the cycle is idle
XM71 LCLK idle_late lclk_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 input latches
XM72 lclk_s clk_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM73 LCLK clk_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM74 LCLK idle_late VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column select
XM75 a0_n A0L VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM76 a0_n A0L VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM77 SEL0 A0L VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 column muxes
XM78 SEL0 A0L VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM79 SEL1 a0_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 column muxes
XM80 SEL1 a0_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends timing
