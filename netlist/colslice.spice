* elvore column slice: one output bit
.subckt colslice BL0 BLB0 BL1 BLB1 PCH_N SEL0 SEL1 WE D SAE HALF T4 T3 T2 T1 T0 VBN Q VDD VSS
xpch0 BL0 BLB0 PCH_N VDD precharge
xpch1 BL1 BLB1 PCH_N VDD precharge
xmux BL0 BLB0 BL1 BLB1 SEL0 SEL1 DL DLB VDD VSS colmux
xwd D WE DL DLB VDD VSS wdriver
xsa DL DLB SAE HALF T4 T3 T2 T1 T0 OUT OUTB VBN VDD VSS senseamp
xol OUT OUTB Q VDD VSS outlatch

* estimated DL/DLB routing from the mux to the amplifier
cdl DL 0 {2f*wire_scale}
cdlb DLB 0 {2f*wire_scale}
.ends colslice
