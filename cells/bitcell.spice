* elvore 6T bitcell
.subckt bitcell BL BLB WL VDD VSS Q QB
XM1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down, cell ratio from the read condition at sf
XM2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XM1
XM3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, write trip at fs, L for standby
XM4 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM3
XM5 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ access, 32 mV sigma, sets read current
XM6 BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.18 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as XM5
.ends bitcell
