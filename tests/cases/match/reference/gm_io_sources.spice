.param ref_m5a=500k ref_m5b=500k ref_m5r=500k
.subckt gm_io_sources g5 sa sb sr vdd
r5a vdd sa {ref_m5a}
r5b vdd sb {ref_m5b}
r5r vdd sr {ref_m5r}
.ends
