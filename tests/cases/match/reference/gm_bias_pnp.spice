* emitter voltages in V at the bench's 1 uA and 8 uA
.param ref_q1=0.7 ref_q8=0.7
.subckt gm_bias_pnp e1 e8 vss
rq1 e1 vss {ref_q1 / 1u}
rq8 e8 vss {ref_q8 / 8u}
.ends
