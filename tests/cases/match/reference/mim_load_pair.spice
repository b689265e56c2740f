.param ref_c1a=1p ref_c1b=1p
.subckt mim_load_pair topa topb bottom
c1a topa bottom {ref_c1a}
c1b topb bottom {ref_c1b}
.ends
