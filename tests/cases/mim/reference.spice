* ideal stand-ins for the MiM cells, values set by the test
.subckt mim_load TOP BOTTOM
C1 TOP BOTTOM {ref_load}
.ends

.subckt mim_load_pair TOPA TOPB BOTTOM
C1A TOPA BOTTOM {ref_c1a}
C1B TOPB BOTTOM {ref_c1b}
.ends
