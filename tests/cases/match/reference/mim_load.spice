.param ref_load=1p
.subckt mim_load top bottom
c1 top bottom {ref_load}
.ends
