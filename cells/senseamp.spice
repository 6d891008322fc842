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
XM10 OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in standby
XM11 OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 X SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 Y SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Trim decode. A low leg line turns its legs on, and T4 high picks the X side. Each line is
* driven by an inverter of its own, so its pull-up does not change with the code and the
* lines on X and Y bounce alike when the nodes fall.
XM14 T4N T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 T4N T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 NX3 T3 SX3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 SX3 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 NX3 T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 NX3 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 EX3 NX3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 EX3 NX3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22 LX3 EX3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 LX3 EX3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 NY3 T3 SY3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM25 SY3 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM26 NY3 T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM27 NY3 T4N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM28 EY3 NY3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 EY3 NY3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM30 LY3 EY3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 LY3 EY3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32 NX2 T2 SX2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM33 SX2 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM34 NX2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM35 NX2 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM36 EX2 NX2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM37 EX2 NX2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM38 LX2 EX2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 LX2 EX2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 NY2 T2 SY2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM41 SY2 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM42 NY2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM43 NY2 T4N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM44 EY2 NY2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM45 EY2 NY2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM46 LY2 EY2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 LY2 EY2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM48 NX1 T1 SX1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM49 SX1 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM50 NX1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM51 NX1 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM52 EX1 NX1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM53 EX1 NX1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM54 LX1 EX1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM55 LX1 EX1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM56 NY1 T1 SY1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM57 SY1 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM58 NY1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM59 NY1 T4N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM60 EY1 NY1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM61 EY1 NY1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM62 LY1 EY1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM63 LY1 EY1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM64 NX0 T0 SX0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM65 SX0 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM66 NX0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM67 NX0 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM68 EX0 NX0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM69 EX0 NX0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM70 LX0 EX0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM71 LX0 EX0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM72 NY0 T0 SY0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM73 SY0 T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM74 NY0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM75 NY0 T4N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM76 EY0 NY0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM77 EY0 NY0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM78 LY0 EY0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM79 LY0 EY0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM80 NXH HALF SXH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM81 SXH T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM82 NXH HALF VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM83 NXH T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM84 EXH NXH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM85 EXH NXH VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM86 LXH EXH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM87 LXH EXH VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM88 NYH HALF SYH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM89 SYH T4N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM90 NYH HALF VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM91 NYH T4N VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM92 EYH NYH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM93 EYH NYH VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM94 LYH EYH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM95 LYH EYH VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Trim legs: each is an NMOS gate capacitor on X or Y whose channel ends sit on its
* decode line. Pulling the line low inverts the channel and adds the gate capacitance to
* the node, which slows it. The lines are static while SAE fires, so no charge is switched.
* Every leg is made of 0.42/0.15 um fingers, binary weighted 16-8-4-2 with one finger for
* the half leg, so all legs share one finger geometry and their steps stay in ratio.
* X side
XM96 LX3 X LX3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16 ad=1.949 as=1.949 pd=14.56 ps=14.56 $ bit 3, 16 fingers
XM97 LX2 X LX2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8 ad=0.9744 as=0.9744 pd=7.28 ps=7.28 $ bit 2, 8 fingers
XM98 LX1 X LX1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=3.64 ps=3.64 $ bit 1, 4 fingers
XM99 LX0 X LX0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=1.82 ps=1.82 $ bit 0, 2 fingers
XM100 LXH X LXH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half leg, 1 finger
* Y side, the mirror of X
XM101 LY3 Y LY3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16 ad=1.949 as=1.949 pd=14.56 ps=14.56
XM102 LY2 Y LY2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8 ad=0.9744 as=0.9744 pd=7.28 ps=7.28
XM103 LY1 Y LY1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=3.64 ps=3.64
XM104 LY0 Y LY0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=1.82 ps=1.82
XM105 LYH Y LYH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fixed gate load on X and Y, eight 1.0/0.5 um fingers a side, sets the step near 4 mV at tt
XM106 VSS X VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8.0 nf=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM107 VSS Y VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8.0 nf=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends senseamp
