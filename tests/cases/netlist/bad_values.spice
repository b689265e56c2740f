.subckt suffix A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1u nf=1 mult=2 m=2
.ends

.subckt metres A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6e-6 W=1 nf=1 mult=2 m=2
.ends

.subckt expression A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6 W='2*0.5' nf=1 mult=2 m=2
.ends

.subckt fraction A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 mult=2.5 m=2.5
.ends

.subckt mult_differs A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 mult=1 m=2
.ends

.subckt no_ends A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 mult=2 m=2
