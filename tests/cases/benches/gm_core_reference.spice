* behavioural gm_core: Gm = ref_g0 (VCON - ref_v0) above ref_v0, a cubic term and an input offset
* pd is not modelled
* the defaults below are overridden by .param lines that come later in the deck
.param ref_g0=80u ref_v0=0.5 ref_c3=0 ref_vos=0 ref_idd0=20u ref_idd1=100u

.subckt gm_core inp inn outp outn vcon vcm vcp vcn ibias pd vdd vss
bgm gm vss v = {ref_g0} * max(v(vcon) - {ref_v0}, 0)
bvid vid vss v = v(inp) - v(inn)

* differential output current in amperes, as a voltage
bidiff idiff vss v = v(gm) * (v(vid) - {ref_vos}) + {ref_c3} * v(vid) * v(vid) * v(vid)
bop vss outp i = v(idiff) / 2
bon vss outn i = -v(idiff) / 2

bsupply vdd vss i = {ref_idd0} + {ref_idd1} * (v(vcon) - {ref_v0})
rbias ibias vss 1k
.ends
