* elvore sense amplifier tail bias, off in standby
.subckt bias CEN READY VBN VDD VSS

* enable, high while CEN or READY is low
XME1 EN CEN ES VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME2 ES READY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME3 EN CEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in standby
XME4 EN READY VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in standby
XME5 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME6 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference: a long pfet into a long diode, with no loop to start. Its current follows the
* supply, and the trim step drifts with it by up to 20% from 1.62 to 1.98 V. The diode is
* 4 um long to mirror about 100 times into the 3.6/0.15 tails on 2 to 5 uA of its own.
XMR VBN ENB VDD VDD sky130_fd_pr__pfet_01v8 L=3.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in standby
XMB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state
XMO VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
