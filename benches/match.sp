primitive pair matching testbench

* bias rails
vss vss 0 0
vgate vgate 0 1.0
vxbias xbias 0 0.1
vybias ybias 0 0.6
* about Io = 1.4 uA per M3 member at tt, 27 C
vcon vcon 0 0.624

* input pair, triode drains at the X level
vm1a xbias xa_in 0
vm1b xbias xb_in 0
xinput xa_in xb_in vgate vgate vss gm_input_pair

* regulator pair, sources on X and drains on Y
vm3a ybias ya_reg 0
vm3b ybias yb_reg 0
xregulator ya_reg yb_reg vcon xbias xbias vss gm_regulator_pair

.control
set num_threads=1
op

* echo gives six significant digits, a resolution of about 0.001 %
let i_m1a = vm1a#branch
let i_m1b = vm1b#branch
let i_m3a = vm3a#branch
let i_m3b = vm3b#branch
echo match gm_input_pair M1 M1A $&i_m1a
echo match gm_input_pair M1 M1B $&i_m1b
echo match gm_regulator_pair M3 M3A $&i_m3a
echo match gm_regulator_pair M3 M3B $&i_m3b
.endc

.end
