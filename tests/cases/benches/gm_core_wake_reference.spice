* behavioural gm_core with PD and a known first-order wake of Gm, common mode and internal nodes
* each state rises to 1 with its time constant after PD falls and drops to 0 within about 1 ns after PD rises
* the time constants of a start after an earlier wake are ref_sleep_factor times those of a cold start
* the defaults below are overridden by .param lines that come later in the deck
.param ref_g0=80u ref_v0=0.5 ref_rout=1 ref_sleep_factor=1
.param ref_tau_gm=0.4u ref_tau_cm=0.4u ref_tau_xa=0.2u ref_tau_xb=0.2u ref_tau_g3=0.1u ref_tau_g5=0.1u
.param ref_tau_cp=0.1u ref_tau_cn=0.1u
.param ref_cm_offset=-0.004 ref_cm_kick=0.05 ref_hold_error=0
.param ref_vx=0.03 ref_g3=0.6 ref_rbias=100k ref_cp_asleep=1.8 ref_cn_asleep=0
.param ref_idd_on=50u ref_idd_off=0 ref_cq=0

.subckt ref_state awake memory state vss params: tau=1u
cstate state vss 1n
bstate vss state i = 1n * (v(awake) - v(state)) /
+ (v(awake) > v(state) ? {tau} * (v(memory) > 0.5 ? {ref_sleep_factor} : 1) : 1n)
.ends

.subckt gm_core inp inn outp outn vcon vcm vcp vcn ibias pd vdd vss

bawake awake vss v = 1 - v(pd) / v(vdd)

* memory of an earlier wake
* it charges with a time constant of 1 s, so a cold start keeps its own time constants, and
* reaches 0.999 in a PD = 0 operating point
cmemory memory vss 1n
bmemory vss memory i = 1n * v(awake) * (1 - v(memory))
rmemory memory vss 1T

xgm awake memory gmstate vss ref_state tau={ref_tau_gm}
xcm awake memory cmstate vss ref_state tau={ref_tau_cm}
xxa awake memory xastate vss ref_state tau={ref_tau_xa}
xxb awake memory xbstate vss ref_state tau={ref_tau_xb}
xg3 awake memory g3state vss ref_state tau={ref_tau_g3}
xg5 awake memory g5state vss ref_state tau={ref_tau_g5}
xcp awake memory cpstate vss ref_state tau={ref_tau_cp}
xcn awake memory cnstate vss ref_state tau={ref_tau_cn}

* Gm, so that a bench with outputs held at vcm finds VCON
bgm gm vss v = {ref_g0} * max(v(vcon) - {ref_v0}, 0) * v(gmstate)
bvid vid vss v = v(inp) - v(inn)

* outputs forced through ref_rout to VCM while asleep, and awake to a common mode that starts
* ref_cm_kick above its settled value
bcmout cmout vss v = v(vcm) + {ref_cm_offset} + {ref_cm_kick} * (1 - v(cmstate))
bheld held vss v = v(awake) * v(cmout) + (1 - v(awake)) * (v(vcm) + {ref_hold_error})
bop vss outp i = v(gm) * v(vid) / 2 + (v(held) - v(outp)) / {ref_rout}
bon vss outn i = -v(gm) * v(vid) / 2 + (v(held) - v(outn)) / {ref_rout}

* internal nodes
bxa xa vss v = {ref_vx} * v(xastate)
bxb xb vss v = {ref_vx} * v(xbstate)
bg3 g3 vss v = {ref_g3} * v(g3state)
bg5 g5 vss v = v(vdd) + (v(ibias) - v(vdd)) * v(g5state)
bvcpi vcpi vss v = {ref_cp_asleep} + (v(vcp) - {ref_cp_asleep}) * v(cpstate)
bvcni vcni vss v = {ref_cn_asleep} + (v(vcn) - {ref_cn_asleep}) * v(cnstate)

* Io reference and supply current
rbias vdd ibias {ref_rbias}
bsupply vdd vss i = {ref_idd_on} * v(awake) + {ref_idd_off} * (1 - v(awake))

* ref_cq, discharged while asleep and connected to VCON once PD is below vdd / 2
cq q vss {ref_cq}
bqon vcon q i = 10u * max(2 * v(awake) - 1, 0) * (v(vcon) - v(q))
bqoff q vss i = 10u * max(1 - 2 * v(awake), 0) * v(q)
.ends
