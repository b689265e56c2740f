gm_bias_pnp matching testbench, for the extraction with wire resistance

vss vss 0 0

* equal current density, 1 uA into the single unit and 8 uA into the eight
igm_bias_pnp_q1 vss gm_bias_pnp_e1 1u
igm_bias_pnp_q8 vss gm_bias_pnp_e8 8u
xgm_bias_pnp gm_bias_pnp_e1 gm_bias_pnp_e8 vss gm_bias_pnp

.control
set num_threads=1
op

* emitter voltages, which are V_BE with base and collector on VSS
let v_gm_bias_pnp_q1 = v(gm_bias_pnp_e1)
let v_gm_bias_pnp_q8 = v(gm_bias_pnp_e8)
echo match gm_bias_pnp Q Q1 $&v_gm_bias_pnp_q1
echo match gm_bias_pnp Q Q8 $&v_gm_bias_pnp_q8
.endc

.end
