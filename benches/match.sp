primitive matching testbench

* bias rails
vss vss 0 0
vdd vdd 0 1.8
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

* pmos output mirror, drains held level so the cascodes carry nothing
vpm_y pm_y 0 1.0
vpm_vcp pm_vcp 0 0.56
vpm_d pm_d 0 0.9
vm2 pm_d pm_x 0
vm4 pm_d pm_p 0
vm9 pm_d pm_q 0
xpmirror pm_y pm_vcp pm_x pm_p pm_q pm_d pm_d vdd gm_pmos_mirror

* its cascodes with the mirror off and the sources held where the cell puts them
vpc_y pc_y 0 1.8
vpc_s pc_s 0 1.2
vpc_d pc_d 0 0.6
vm6 pc_d pc_out 0
vm7 pc_d pc_n 0
xpcascode pc_y pm_vcp pc_s pc_s pc_s pc_out pc_n vdd gm_pmos_mirror

* nmos output mirror, diode and output drain at one level
vnm_d nm_d 0 0.7
vnm_vcn nm_vcn 0 1.35
vm10 nm_d nm_n 0
vm11 nm_d nm_r 0
xnmirror nm_vcn nm_n nm_r nm_d vss gm_nmos_mirror

* io sources, about 1.2 uA a member at tt
vio_g io_g 0 0.45
vio_d io_d 0 1.2
vm5a io_d io_sa 0
vm5b io_d io_sb 0
vm5r io_d io_sr 0
xio io_g io_sa io_sb io_sr vdd gm_io_sources

* gm_bias_pnp at equal current density, 1 uA into the single unit and 8 uA into the eight
igm_bias_pnp_q1 vss gm_bias_pnp_e1 1u
igm_bias_pnp_q8 vss gm_bias_pnp_e8 8u
xgm_bias_pnp gm_bias_pnp_e1 gm_bias_pnp_e8 vss gm_bias_pnp

* gm_cm_sense, one current through both resistors in series and the centre tap open
vgm_cm_sense_b gm_cm_sense_b vss 0.5
igm_cm_sense vss gm_cm_sense_a 1u
xgm_cm_sense gm_cm_sense_a gm_cm_sense_b gm_cm_sense_c vss gm_cm_sense

* mim_load alone, top plate driven through its own ammeter
vmim_load_drive mim_load_drive 0 dc 0 ac 1
vmim_load_top mim_load_drive mim_load_top 0
xmim_load mim_load_top 0 mim_load

* mim_load_pair, both top plates driven at once, common bottom plate grounded
vmim_load_pair_drive mim_load_pair_drive 0 dc 0 ac 1
vmim_load_pair_a mim_load_pair_drive mim_load_pair_topa 0
vmim_load_pair_b mim_load_pair_drive mim_load_pair_topb 0
xmim_load_pair mim_load_pair_topa mim_load_pair_topb 0 mim_load_pair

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
let i_m2 = vm2#branch
let i_m4 = vm4#branch
let i_m9 = vm9#branch
let i_m6 = vm6#branch
let i_m7 = vm7#branch
let i_m10 = vm10#branch
let i_m11 = vm11#branch
let i_m5a = vm5a#branch
let i_m5b = vm5b#branch
let i_m5r = vm5r#branch
echo match gm_pmos_mirror M2_M4_M9 M2 $&i_m2
echo match gm_pmos_mirror M2_M4_M9 M4 $&i_m4
echo match gm_pmos_mirror M2_M4_M9 M9 $&i_m9
echo match gm_pmos_mirror M6_M7 M6 $&i_m6
echo match gm_pmos_mirror M6_M7 M7 $&i_m7
echo match gm_nmos_mirror M10_M11 M10 $&i_m10
echo match gm_nmos_mirror M10_M11 M11 $&i_m11
echo match gm_io_sources M5 M5A $&i_m5a
echo match gm_io_sources M5 M5B $&i_m5b
echo match gm_io_sources M5 M5R $&i_m5r

* emitter voltages, which are V_BE with base and collector on VSS
let v_gm_bias_pnp_q1 = v(gm_bias_pnp_e1)
let v_gm_bias_pnp_q8 = v(gm_bias_pnp_e8)
echo match gm_bias_pnp Q Q1 $&v_gm_bias_pnp_q1
echo match gm_bias_pnp Q Q8 $&v_gm_bias_pnp_q8

* resistance of each member in ohms, from its voltage and the current out of B
let gm_cm_sense_i = vgm_cm_sense_b#branch
let gm_cm_sense_r1 = (v(gm_cm_sense_a) - v(gm_cm_sense_c)) / gm_cm_sense_i
let gm_cm_sense_r2 = (v(gm_cm_sense_c) - v(gm_cm_sense_b)) / gm_cm_sense_i
echo match gm_cm_sense R R1 $&gm_cm_sense_r1
echo match gm_cm_sense R R2 $&gm_cm_sense_r2

* capacitances, C = |i| / (2 pi f v) with v = 1 V, in pF
ac lin 1 1meg 1meg
let mim_load_pf = mag(vmim_load_top#branch) / (2 * pi * 1e6) * 1e12
let mim_load_pair_c1a = mag(vmim_load_pair_a#branch) / (2 * pi * 1e6) * 1e12
let mim_load_pair_c1b = mag(vmim_load_pair_b#branch) / (2 * pi * 1e6) * 1e12
echo mim_load_pf = $&mim_load_pf
echo match mim_load_pair C1 C1A $&mim_load_pair_c1a
echo match mim_load_pair C1 C1B $&mim_load_pair_c1b
.endc

.end
