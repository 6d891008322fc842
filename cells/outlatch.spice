* elvore sense output latch
.subckt outlatch OUT OUTB Q VDD VSS

* NAND SR latch: OUTB low sets, OUT low resets
XM1 QI OUTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 QI QIB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 QI OUTB NA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 NA QIB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 QIB OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 QIB QI VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 QIB OUT NB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 NB QI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Q driver
XM9 Q QIB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 15 fF of load
XM10 Q QIB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ off while Q low
.ends outlatch
