* gm_bias_pnp drawn with seven units for Q8, which the match testbench must see
.subckt gm_bias_pnp E1 E8 VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
XQ8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=7 mult=7
.ends
