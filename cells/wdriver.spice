* elvore write driver
.subckt wdriver D WE DL DLB VDD VSS

* data inverter
XM1 DN D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 DN D VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ off while D high

* DLB low for D = 1
XM3 DLB WE NB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two beats the cell through the mux at fs 0 C
XM4 NB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DL low for D = 0
XM5 DL WE NA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 NA DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends wdriver
