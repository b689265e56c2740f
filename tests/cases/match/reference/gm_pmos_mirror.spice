.param ref_m2=200k ref_m4=200k ref_m9=200k ref_m6=300k ref_m7=300k
.subckt gm_pmos_mirror y vcp x p q out n vdd
r2 vdd x {ref_m2}
r4 vdd p {ref_m4}
r9 vdd q {ref_m9}
r6 p out {ref_m6}
r7 q n {ref_m7}
.ends
