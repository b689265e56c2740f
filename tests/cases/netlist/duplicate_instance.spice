.subckt demo_input XA XB INP INN VSS
XM1A XA INP VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 mult=2 m=2
XM1A XB INN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 mult=2 m=2
.ends
