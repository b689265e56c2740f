.subckt strap A VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
.ends
