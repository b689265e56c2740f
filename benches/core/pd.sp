gm_core supply current with PD asserted

* supply and bias, IBIAS follows PD
vsupply vdd 0 {vdd}
vcp vcp 0 {vcp}
vcn vcn 0 {vcn}
vcon vcon 0 {vcon_max}
vpd pd 0 {vdd}
bibias ibias 0 i = {ibias} * (1 - v(pd) / {vdd})

* inputs and outputs at vcm
vcm cm 0 {vcm}
voutp outp 0 {vcm}
voutn outn 0 {vcm}

xdut cm cm outp outn vcon cm vcp vcn ibias pd vdd 0 gm_core

.control
set num_threads=1
op
let idd_off = -1e6 * vsupply#branch
print idd_off
.endc

.end
