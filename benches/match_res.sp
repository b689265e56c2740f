resistor string matching testbench

* gm_cm_sense: one current through both resistors in series, centre tap open
vgm_cm_sense_vss gm_cm_sense_vss 0 0
vgm_cm_sense_b gm_cm_sense_b gm_cm_sense_vss 0.5
igm_cm_sense gm_cm_sense_vss gm_cm_sense_a 1u
xgm_cm_sense gm_cm_sense_a gm_cm_sense_b gm_cm_sense_c gm_cm_sense_vss gm_cm_sense

.control
set num_threads=1
op

* resistance of each member in ohms, from its voltage and the current out of B
let gm_cm_sense_i = vgm_cm_sense_b#branch
let gm_cm_sense_r1 = (v(gm_cm_sense_a) - v(gm_cm_sense_c)) / gm_cm_sense_i
let gm_cm_sense_r2 = (v(gm_cm_sense_c) - v(gm_cm_sense_b)) / gm_cm_sense_i
echo match gm_cm_sense R R1 $&gm_cm_sense_r1
echo match gm_cm_sense R R2 $&gm_cm_sense_r2
.endc

.end
