pnp delta V_BE at equal emitter currents

* 1 uA into Q1 (one unit) and 1 uA into Q8 (eight units), so the current density differs by 8
vvss vss 0 0
iq1 vss e1 1u
iq8 vss e8 1u
xpnp e1 e8 vss gm_bias_pnp

.control
set num_threads=1
op
let ve1 = v(e1)
let ve8 = v(e8)
let dvbe = ve1 - ve8
echo ve1 = $&ve1
echo ve8 = $&ve8
echo dvbe = $&dvbe
.endc

.end
