.param ref_r1=500k ref_r2=500k
.subckt gm_cm_sense a b c vss
r1 a c {ref_r1}
r2 c b {ref_r2}
.ends
