* elvore trimmed StrongARM sense amplifier
.subckt senseamp INP INN SAE HALF T4 T3 T2 T1 T0 OUT OUTB VDD VSS

* tail and input pair, each side split in two for common centroid
XM1 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong tail for a short integration phase
XM2 X INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W*L = 1.25 um2 a side for sigma
XM3 X INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cross-coupled latch
XM6 OUTB OUT X VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long enough to keep its mismatch small
XM7 OUT OUTB Y VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM8 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ off in standby
XM9 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* precharge, on while SAE is low
XM10 OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 X SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 Y SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim decode: EYk = Tk & T4 (legs on Y pull the decision toward 0), EXk = Tk & !T4
XM14 T0N T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 T0N T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 T1N T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 T1N T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 T2N T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 T2N T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 T3N T3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 T3N T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22 HALFN HALF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 HALFN HALF VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM24 T4N T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 T4N T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM26 EY0 T0N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 EY0 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 PEY0 T0N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 EY0 T4N PEY0 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 EX0 T0N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 EX0 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32 PEX0 T0N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 EX0 T4 PEX0 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 EY1 T1N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM35 EY1 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM36 PEY1 T1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM37 EY1 T4N PEY1 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 EX1 T1N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM39 EX1 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 PEX1 T1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM41 EX1 T4 PEX1 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM42 EY2 T2N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM43 EY2 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM44 PEY2 T2N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 EY2 T4N PEY2 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM46 EX2 T2N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM47 EX2 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM48 PEX2 T2N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM49 EX2 T4 PEX2 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM50 EY3 T3N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM51 EY3 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM52 PEY3 T3N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM53 EY3 T4N PEY3 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM54 EX3 T3N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM55 EX3 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM56 PEX3 T3N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM57 EX3 T4 PEX3 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM58 EYH HALFN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM59 EYH T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM60 PEYH HALFN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM61 EYH T4N PEYH VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM62 EXH HALFN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM63 EXH T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM64 PEXH HALFN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM65 EXH T4 PEXH VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim legs: unit devices at the input common mode when on, mirrored on X and Y
XM66 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM67 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM68 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM69 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM70 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM71 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM72 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM73 X EX3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM74 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM75 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM76 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM77 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM78 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM79 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM80 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM81 Y EY3 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM82 X EX2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM83 X EX2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM84 X EX2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM85 X EX2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM86 Y EY2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM87 Y EY2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM88 Y EY2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM89 Y EY2 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM90 X EX1 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM91 X EX1 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM92 Y EY1 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM93 Y EY1 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM94 X EX0 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM95 Y EY0 TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half leg: two units in series
XM96 X EXH HX VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM97 HX EXH TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM98 Y EYH HY VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM99 HY EYH TAIL VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends senseamp
