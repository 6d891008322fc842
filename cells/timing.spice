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
XM26 wlen_n fired_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the cut once SAE ends
XM27 WLEN wlen_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 wordline driver inputs, about 80 fF
XM28 WLEN wlen_n wlen_p VDD sky130_fd_pr__pfet_01v8 L=0.25 W=10.0 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series
XM108 wlen_p cut VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=10.0 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM109 WLEN cut VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the fast cut, beside SAE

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
XM39 rwlen_s2 done_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ ends the replica wordline with the pulse
XM40 rwlen_n go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM41 rwlen_n sense VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM42 rwlen_n done_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM43 rwlen rwlen_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM44 rwlen rwlen_n rwlen_p VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, as WLEN
XM110 rwlen_p VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stands for the cut
XM45 VSS rwlen VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 inputs that make up four
XM46 VDD rwlen VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM47 VSS rwlen VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the WLEN wire

* Replica wordline, a copy of wldrv with a wordline's access gates and no wire, so rwl rises a
* little ahead of the far wordline at every corner
XM48 rwl_n rwlen rwl_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, as wldrv
XM49 rwl_s1 VDD rwl_s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM50 rwl_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM51 rwl_n rwlen VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM52 rwl_n VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM53 rwl_n VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM54 rwl rwl_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM55 rwl rwl_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Replica bitline: twelve read stacks of the bitcell's access and pull-down devices discharge
* rbl, so SAE waits for cell current as the far bitline does. The other twenty stacks hold
* their pull-down off and only load rwl, which then carries one wordline's access gates.
XM112 rbl go VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge between cycles
XMR1 rbl rwl rbl_s0 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR2 rbl_s0 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR3 rbl rwl rbl_s1 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR4 rbl_s1 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR5 rbl rwl rbl_s2 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR6 rbl_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR7 rbl rwl rbl_s3 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR8 rbl_s3 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR9 rbl rwl rbl_s4 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR10 rbl_s4 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR11 rbl rwl rbl_s5 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR12 rbl_s5 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR13 rbl rwl rbl_s6 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR14 rbl_s6 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR15 rbl rwl rbl_s7 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR16 rbl_s7 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR17 rbl rwl rbl_s8 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR18 rbl_s8 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR19 rbl rwl rbl_s9 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR20 rbl_s9 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR21 rbl rwl rbl_s10 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR22 rbl_s10 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR23 rbl rwl rbl_s11 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR24 rbl_s11 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR25 rbl rwl rbl_s12 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR26 rbl_s12 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR27 rbl rwl rbl_s13 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR28 rbl_s13 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR29 rbl rwl rbl_s14 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR30 rbl_s14 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR31 rbl rwl rbl_s15 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR32 rbl_s15 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR33 rbl rwl rbl_s16 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR34 rbl_s16 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR35 rbl rwl rbl_s17 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR36 rbl_s17 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR37 rbl rwl rbl_s18 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR38 rbl_s18 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR39 rbl rwl rbl_s19 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR40 rbl_s19 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR41 rbl rwl rbl_s20 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR42 rbl_s20 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR43 rbl rwl rbl_s21 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR44 rbl_s21 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR45 rbl rwl rbl_s22 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR46 rbl_s22 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR47 rbl rwl rbl_s23 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR48 rbl_s23 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR49 rbl rwl rbl_s24 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR50 rbl_s24 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR51 rbl rwl rbl_s25 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR52 rbl_s25 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR53 rbl rwl rbl_s26 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR54 rbl_s26 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR55 rbl rwl rbl_s27 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR56 rbl_s27 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR57 rbl rwl rbl_s28 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR58 rbl_s28 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR59 rbl rwl rbl_s29 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR60 rbl_s29 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR61 rbl rwl rbl_s30 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR62 rbl_s30 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR63 rbl rwl rbl_s31 VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR64 rbl_s31 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* SAE and the wordline cut follow rbl, which returns high once the pulse ends
XM113 SAE rbl VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=30.0 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 8 amplifier tails and wire
XM115 SAE rbl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM118 cut rbl VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM119 cut rbl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM117 rbl done_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XM64 chain1 fired_n VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the SAE pulse
XM65 chain1 fired_n VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM66 chain2 chain1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM67 chain2 chain1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM68 chain3 chain2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM69 chain3 chain2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM70 done_n chain3 VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM71 done_n chain3 VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
