* behavioural gm_core: Gm = ref_g0 (VCON - ref_v0) above ref_v0, with one pole of time constant ref_tau
* ref_tau = 0 gives an ideal cell, and ref_feed couples each input to the output of its own sign
.param ref_g0=80u ref_v0=0.5 ref_tau=0 ref_feed=0

.subckt gm_core inp inn outp outn vcon vcm vcp vcn ibias pd vdd vss
bgm gm vss v = {ref_g0} * max(v(vcon) - {ref_v0}, 0)

* differential output current in uA, as a voltage, before and after the pole
braw raw vss v = 1e6 * v(gm) * (v(inp) - v(inn))
rpole raw idiff 1
cpole idiff vss {ref_tau}
bop vss outp i = 1e-6 * v(idiff) / 2
bon vss outn i = -1e-6 * v(idiff) / 2
cfeedp inp outp {ref_feed}
cfeedn inn outn {ref_feed}
rbias ibias vss 1k
.ends
