* behavioural gm_core with PD, its outputs forced to a known wake-up waveform
* awake it holds v_od = ref_vf and v_cm = vcm + ref_cm_offset, asleep v_od = 0 and v_cm is ref_cm_start higher
* it wakes in first-order steps with ref_tau and ref_tau_cm, and falls asleep in about 1 ns
* the defaults below are overridden by .param lines that come later in the deck
.param ref_g0=80u ref_v0=0.5 ref_vf=0.04 ref_tau=0.4u ref_tau_cm=10n ref_cm_start=0 ref_cm_offset=0
.param ref_swap=0 ref_inner_awake=0.9 ref_inner_asleep=0.9 ref_idd_on=50u ref_idd_off=0 ref_rout=1

.subckt gm_core inp inn outp outn vcon vcp vcn ibias pd vdd vss

* 1 when awake and 0 when asleep, inverted by ref_swap=1
bawake awake vss v = {ref_swap} * v(pd) / {vdd} + (1 - {ref_swap}) * (1 - v(pd) / {vdd})

* first-order states, slow on wake and fast on sleep
cstate state vss 1n
bstate vss state i = 1n * (v(awake) - v(state)) / (v(awake) > v(state) ? {ref_tau} : 1n)
ccm statecm vss 1n
bcm vss statecm i = 1n * (v(awake) - v(statecm)) / (v(awake) > v(statecm) ? {ref_tau_cm} : 1n)

* Gm path, so that a bench with outputs held at vcm finds VCON
bgm gm vss v = {ref_g0} * max(v(vcon) - {ref_v0}, 0)
bvid vid vss v = v(inp) - v(inn)

* forced outputs through ref_rout
bvod vod vss v = {ref_vf} * v(state)
bvcm vcmout vss v = {vcm} + {ref_cm_offset} + {ref_cm_start} * (1 - v(statecm))
bop vss outp i = v(gm) * v(vid) / 2 + (v(vcmout) + v(vod) / 2 - v(outp)) / {ref_rout}
bon vss outn i = -v(gm) * v(vid) / 2 + (v(vcmout) - v(vod) / 2 - v(outn)) / {ref_rout}

binner inner vss v = {ref_inner_asleep} + ({ref_inner_awake} - {ref_inner_asleep}) * v(state)
bsupply vdd vss i = {ref_idd_on} * v(awake) + {ref_idd_off} * (1 - v(awake))
rbias ibias vss 1k
.ends
