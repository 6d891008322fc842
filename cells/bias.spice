* elvore sense amplifier tail bias: constant-gm reference, off in standby
.subckt bias CEN READY VBN VDD VSS

* enable, high while CEN or READY is low
XME1 EN CEN ES VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME2 ES READY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME3 EN CEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in standby
XME4 EN READY VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in standby
XME5 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME6 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier; VBN is the diode of the unit side
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, L long for the mirror to the tails
XMN2 PB VBN RS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ K = 4
XMN3 PB VBN RS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 PB VBN RS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 PB VBN RS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 VBN PB VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in standby
XMP2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 RS VSS VSS sky130_fd_pr__res_high_po_0p35 l=80.0 $ about 74 kOhm

* Start-up: S stays high until VBN passes about a threshold voltage, and meanwhile pulls PB
* low. Its pull-down goes to VSS, not to VBN, which gave a second stable state at ss.
XMS1 S ENB VDD VDD sky130_fd_pr__pfet_01v8 L=16.0 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, its current flows while running
XMS2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ flips S well below the running VBN
XMS3 S ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 PB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state
XMO1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 PB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in standby

* decoupling for the tails' kick
XMC1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=5.0 W=20.0 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias
