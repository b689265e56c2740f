.param ref_m3a=400k ref_m3b=400k
.subckt gm_regulator_pair ya yb vcon xa xb vss
r3a ya xa {ref_m3a}
r3b yb xb {ref_m3b}
.ends
