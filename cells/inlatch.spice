* elvore input latch
.subckt inlatch D LCLK Q VDD VSS

* clock complement
XM1 lclkb LCLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XM2 lclkb LCLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on in standby

* pass gate, open while LCLK low
XM3 D lclkb x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ overrides the keeper through 1k
XM4 D LCLK x VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* storage inverter
XM5 xb x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 xb x VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The keeper stays on in both phases, so a floating input keeps its last level.
* It is long and narrow so a driven input flips it through the pass gate.
XM7 x xb VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XM8 x xb VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak

* output driver
XM9 Q xb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ predecoder or write driver gates
XM10 Q xb VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L for standby leakage
.ends inlatch
