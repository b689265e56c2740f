* behavioural gm_core with its regulation loop broken at ya (driving side) and yga (load side)
* Gm = ref_g0 (VCON - ref_v0) above ref_v0 for the VCON search
* the loop is two VCCS stages with RC loads: yga -> g1, r1 || c1 -> n1 -> g2, r2 || c2 -> ya
* the load side yga carries cl and rl, which load the driving stage once the loop is closed
.param ref_g0=80u ref_v0=0.5
.param ref_g1=10u ref_r1=1meg ref_c1=10p ref_g2=10u ref_r2=1meg ref_c2=40f ref_cl=40f ref_rl=1e18

.subckt gm_core inp inn outp outn vcon vcm vcp vcn ibias pd vdd vss ya yga
bgm gm vss v = {ref_g0} * max(v(vcon) - {ref_v0}, 0)
bidiff idiff vss v = v(gm) * (v(inp) - v(inn))
bop vss outp i = v(idiff) / 2
bon vss outn i = -v(idiff) / 2
rbias ibias vss 1k

g1 n1 vss yga vss {ref_g1}
r1 n1 vss {ref_r1}
c1 n1 vss {ref_c1}
g2 vss ya n1 vss {ref_g2}
r2 ya vss {ref_r2}
c2 ya vss {ref_c2}
cl yga vss {ref_cl}
rl yga vss {ref_rl}
.ends
