* elvore 2-to-4 predecoder
.subckt predec A1 A0 P3 P2 P1 P0 VDD VSS

* complements
XM1 a1b A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 a1b A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 a0b A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 a0b A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P0
XM5 n0 a1b s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XM6 s0 a0b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 n0 a1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 n0 a0b VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 P0 n0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four NAND3 inputs and wire
XM10 P0 n0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P1
XM11 n1 a1b s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XM12 s1 A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 n1 a1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 n1 A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM15 P1 n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four NAND3 inputs and wire
XM16 P1 n1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2
XM17 n2 A1 s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XM18 s2 a0b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 n2 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 n2 a0b VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 P2 n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four NAND3 inputs and wire
XM22 P2 n2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P3
XM23 n3 A1 s3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
XM24 s3 A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 n3 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM26 n3 A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM27 P3 n3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four NAND3 inputs and wire
XM28 P3 n3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends predec
