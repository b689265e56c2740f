.param vcm=1.0 ibias=0.3u
.param vcon_min=0.45 vcon_max=0.75
.param vcp=0.15 vcn=1.15
