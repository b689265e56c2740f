* ideal stand-ins for the match testbench, each member a resistor whose value the test sets
.param ref_m1a=20k ref_m1b=20k
.subckt gm_input_pair xa xb inp inn vss
r1a xa vss {ref_m1a}
r1b xb vss {ref_m1b}
.ends
