* pairs with one bad layout parameter each
.subckt off_centre XA XB INP INN VSS
XM1A XA INP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=2
XM1B XB INN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=2
.ends

.subckt odd_width XA XB INP INN VSS
XM1A XA INP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.005 nf=1 m=2
XM1B XB INN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.005 nf=1 m=2
.ends
