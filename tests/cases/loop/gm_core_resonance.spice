* behavioural gm_core: Gm = ref_g0 (VCON - ref_v0) above ref_v0, through a second-order low-pass
* the series ref_r and ref_l into ref_c give f0 = 1 / (2 pi sqrt(L C)) and Q = sqrt(L / C) / R
.param ref_g0=80u ref_v0=0.5 ref_r=1 ref_l=1u ref_c=1u

.subckt gm_core inp inn outp outn vcon vcm vcp vcn ibias pd vdd vss
bgm gm vss v = {ref_g0} * max(v(vcon) - {ref_v0}, 0)

* differential output current in uA, as a voltage, before and after the filter
braw raw vss v = 1e6 * v(gm) * (v(inp) - v(inn))
rseries raw middle {ref_r}
lseries middle idiff {ref_l}
cshunt idiff vss {ref_c}
bop vss outp i = 1e-6 * v(idiff) / 2
bon vss outn i = -1e-6 * v(idiff) / 2
rbias ibias vss 1k
.ends
