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

.subckt mf_differs A VSS
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1
.ends

.subckt resistor_no_m A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 L=20
.ends

.subckt no_ends A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 mult=2 m=2
