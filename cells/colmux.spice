* elvore 2:1 column mux
.subckt colmux BL0 BLB0 BL1 BLB1 SEL0 SEL1 DL DLB VDD VSS

* select inverters
XM1 SELN0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 SELN0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while SEL0 high
XM3 SELN1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 SELN1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while SEL1 high

* read pass
XM5 BL0 SELN0 DL VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unselected side is off in standby
XM6 BLB0 SELN0 DLB VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 BL1 SELN1 DL VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM8 BLB1 SELN1 DLB VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* write pass
XM9 BL0 SEL0 DL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carries the write low at fs 0 C
XM10 BLB0 SEL0 DLB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM11 BL1 SEL1 DL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM12 BLB1 SEL1 DLB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends colmux
