* ideal gm_cm_sense: R1 from A to C and R2 from C to B, the body pin left unused
* the defaults below are overridden by .param lines that come later in the deck
.param ref_r1=500k ref_r2=500k

.subckt gm_cm_sense a b c vss
r1 a c {ref_r1}
r2 c b {ref_r2}
.ends
