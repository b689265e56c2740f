* pair, extracted by Magic
.subckt pair XA XB INP INN VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0 ps=0 w=2.8 l=8.4
X1 XA INP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
X2 VSS INN XB VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
X3 XB INN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0 ps=0 w=2.8 l=8.4
Cw0 INN INP 3.36218e-15
Cw1 XA VSS 1.20466e-15
.ends pair
