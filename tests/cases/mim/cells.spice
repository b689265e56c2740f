* MiM arrays with one bad schematic value each
.subckt short_count TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=7 m=7
.ends

.subckt odd_size TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4.005 L=4 MF=8 m=8
.ends

.subckt too_long TOPA TOPB BOTTOM
XC1A TOPA BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4 L=30.01 MF=2 m=2
XC1B TOPB BOTTOM sky130_fd_pr__cap_mim_m3_1 W=4 L=30.01 MF=2 m=2
.ends

.subckt other_model TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_2 W=4 L=4 MF=8 m=8
.ends
