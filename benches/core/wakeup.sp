gm_core wake-up from power-down, connected as a resistor into 1 pF per output

* supply and bias
vsupply vdd 0 {vdd}
vcp vcp 0 {vcp}
vcn vcn 0 {vcn}
vcon vcon 0 {vcon_max}
bibias ibias 0 i = {ibias} * (1 - v(pd) / {vdd})

* awake and settled for 5 us, asleep for t_sleep, released at t_release
.param t_release = {5u + t_sleep}
.csparam t_release = {t_release}
vpd pd 0 pwl(0 0 5u 0 5.01u {vdd} {t_release} {vdd} {t_release + 10n} 0)

* test signal v_t = 80 mV through r_t = 1/Gm of the target
.param v_test = 0.08
.param r_test = {1e6 / gm_target}
.csparam v_test = {v_test}
.csparam r_test = {r_test}
vtestp testp 0 {vcm + v_test / 2}
vtestn testn 0 {vcm - v_test / 2}
rtestp testp outp {r_test}
rtestn testn outn {r_test}

* 1 pF per output, standing in for mim_load
cloadp outp 0 1p
cloadn outn 0 1p

* ideal CMFB of 100 uA/V, standing in for the CMFB of gm_cell until the core has its own
bcmfbp outp 0 i = 100u * ((v(outp) + v(outn)) / 2 - {vcm})
bcmfbn outn 0 i = 100u * ((v(outp) + v(outn)) / 2 - {vcm})

xdut outn outp outp outn vcon vcp vcn ibias pd vdd 0 gm_core

* a second instance, always awake with its outputs held at vcm, finds VCON for gm_target
* it has its own supply so that vsupply carries the current of xdut alone
vfindsupply findvdd 0 {vdd}
vfindcon findcon 0 {vcon_min}
ifindbias findbias 0 {ibias}
vcm cm 0 {vcm}
vdiff vid 0 dc 0.005
einp findinp cm vid 0 0.5
einn findinn cm vid 0 -0.5
vfindoutp findoutp 0 {vcm}
vfindoutn findoutn 0 {vcm}
xfind findinp findinn findoutp findoutn findcon vcp vcn findbias 0 findvdd 0 gm_core

* breakpoints every 3 ns from release on hold the step under 2 ns there, because ngspice restarts
* at a tenth of the interval after each one; during a long sleep the step may grow
vgrid grid 0 pwl(0 0 3n 1 6n 0) td={t_release} r=0
rgrid grid 0 1k

.control
set num_threads=1
let vcon_start = vcon_min - 0.1
let vcon_stop = vcon_max + 0.1

* vcon for gm_target, from sweeps at v_id = +5 mV and -5 mV
dc vfindcon $&vcon_start $&vcon_stop 0.002
let idiff_plus = vfindoutp#branch - vfindoutn#branch
set sweep_plus = $curplot
alter vdiff dc = -0.005
dc vfindcon $&vcon_start $&vcon_stop 0.002
let gm = 1e6 * ({$sweep_plus}.idiff_plus - vfindoutp#branch + vfindoutn#branch) / 0.01
meas dc vcon_target when gm=$&gm_target rise=1
alter vcon dc = $&vcon_target
alter vfindcon dc = $&vcon_target
alter vdiff dc = 0

* settled state, PD = 0
op
let vod_settled = v(outp) - v(outn)
let vcm_settled = (v(outp) + v(outn)) / 2
let cm_error = 1000 * (vcm_settled - vcm)
print vod_settled vcm_settled cm_error
print t_release v_test r_test

let t_stop = t_release + 10u
tran 2n $&t_stop 0 100n
set filetype=ascii
write wake.raw
.endc

.end
