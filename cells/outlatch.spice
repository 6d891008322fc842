* elvore sense output latch
.subckt outlatch OUT OUTB Q VDD VSS

* Buffer both amplifier outputs first: a latch gate on OUT/OUTB loads them by its stored
* state and gave 26 mV of hysteresis at the amplifier input in the offset testbench.
XM1 OI OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, same load on both outputs
XM2 OI OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in standby
XM3 OBI OUTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 OBI OUTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NOR SR latch: OBI high sets, OI high resets
XM5 QI OI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 QI QIB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 PA OI VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XM8 QI QIB PA VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM9 QIB OBI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 QIB QI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 PB OBI VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XM12 QIB QI PB VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Q driver
XM13 Q QIB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 15 fF of load
XM14 Q QIB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ off while Q low
.ends outlatch
