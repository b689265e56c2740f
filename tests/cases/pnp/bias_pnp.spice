* gm_bias_pnp with unit counts that the 1:8 array can and cannot place
.subckt seven_units E1 E8 VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
XQ8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=7 mult=7
.ends

.subckt two_singles E1 E8 VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2
XQ8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8 mult=8
.ends

.subckt mixed_sizes E1 E8 VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
XQ8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
.ends
