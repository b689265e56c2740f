* passives, extracted by Magic
.subckt passives TOP BOTTOM E1 VSS
X0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X1 BOTTOM BOTTOM sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X2 BOTTOM TOP sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X3 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
X4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68
Cw0 BOTTOM TOP 1.63294e-14
Cw1 BOTTOM untied_substrate 1.05724e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends passives
