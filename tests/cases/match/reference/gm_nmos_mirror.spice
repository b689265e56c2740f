.param ref_m10=250k ref_m11=250k ref_m12=100k
.subckt gm_nmos_mirror vcn n r out vss
r10 n vss {ref_m10}
r11 r vss {ref_m11}
r12 r out {ref_m12}
.ends
