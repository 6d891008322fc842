* elvore wordline driver
.subckt wldrv PA PB WLEN WL VDD VSS

* NAND3, WLEN nearest the output because it arrives last
XM1 wlb WLEN s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three in series
XM2 s1 PA s2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3 s2 PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 wlb WLEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 wlb PA VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 wlb PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* driver
XM7 WL wlb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 16 access gates and wire, fall < 0.5 ns at ss
XM8 WL wlb VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ rise < 0.5 ns at ss
.ends wldrv
