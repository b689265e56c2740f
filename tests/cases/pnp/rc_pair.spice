* two pnps of two units each, whose extraction with wire resistance keeps every terminal on its net
.subckt rc_pair EA EB VSS
XQA VSS VSS EA sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2
XQB VSS VSS EB sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2 mult=2
.ends
