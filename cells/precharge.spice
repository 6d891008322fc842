* elvore bitline precharge and equalize
.subckt precharge BL BLB PCH_N VDD
XM1 BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores 24 fF in about 1 ns at ss
XM2 BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM1
XM3 BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equalizer, on in standby so L = 0.15
.ends precharge
