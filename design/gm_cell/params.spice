.param vcm=1.0 ibias=1.4u
.param vcon_min=0.50 vcon_max=0.755
.param vcp=0.56 vcn=1.35
.param t_sleep=100u
