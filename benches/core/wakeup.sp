gm_core wake-up from power-down, outputs shorted into 1 pF each

* supply, cascode biases and common mode, driven at all times
vsupply vdd 0 {vdd}
vcp vcp 0 {vcp}
vcn vcn 0 {vcn}
vcm cm 0 {vcm}

* bias current, off while PD is high like the bias core it stands in for
* vbiasscale raises it by 0.7 % for the tolerance of the Io gate line
vbiasscale biasscale 0 1
bibias ibias 0 i = {ibias} * v(biasscale) * (1 - v(pd) / {vdd})

* differential test signal
.param v_test = 0.04
.csparam v_test = {v_test}
vtestp inp cm {v_test / 2}
vtestn cm inn {v_test / 2}

* VCON through the pin impedance, vpin measures the current drawn from the pin
vcon contarget 0 {vcon_max}
rcon contarget conpin 100k
ccon conpin 0 100p
vpin conpin vcon 0

* outputs shorted, so i(vshort) = (i_op - i_on) / 2, and 1 pF each for mim_load
vshort outp outn 0
cloadp outp 0 1p
cloadn outn 0 1p

* stands in for the CMFB of gm_cell: off while asleep, gcm per output and limited to ilim
.param gcm = 20u ilim = 2u
bcmfbp outp 0 i = {ilim} * (1 - v(pd) / {vdd}) * tanh({gcm} * ((v(outp) + v(outn)) / 2 - v(cm)) / {ilim})
bcmfbn outn 0 i = {ilim} * (1 - v(pd) / {vdd}) * tanh({gcm} * ((v(outp) + v(outn)) / 2 - v(cm)) / {ilim})

xdut inp inn outp outn vcon cm vcp vcn ibias pd vdd 0 gm_core

* PD of the two starts, each edge 10 ns long and centred on its time
* cold: asleep from the PD = 1 operating point, released at t_release_cold
* sleep: awake, asleep at 5 us for t_sleep, released at t_release_sleep
.param t_release_cold = 2u
.param t_release_sleep = {5u + t_sleep}
.csparam t_release_cold = {t_release_cold}
.csparam t_release_sleep = {t_release_sleep}
vpdcold pdcold 0 pwl(0 {vdd} {t_release_cold - 5n} {vdd} {t_release_cold + 5n} 0)
vpdsleep pdsleep 0 pwl(0 0 {5u - 5n} 0 {5u + 5n} {vdd} {t_release_sleep - 5n} {vdd} {t_release_sleep + 5n} 0)
vselect select 0 0
bpd pd 0 v = (1 - v(select)) * v(pdcold) + v(select) * v(pdsleep)

* a second instance, always awake with its outputs held at vcm, finds VCON for gm_target
* it has its own supply so that vsupply carries the current of xdut alone
vfindsupply findvdd 0 {vdd}
vfindcon findcon 0 {vcon_min}
ifindbias findbias 0 {ibias}
vfinddiff findvid 0 dc 0.005
efindinp findinp cm findvid 0 0.5
efindinn findinn cm findvid 0 -0.5
vfindoutp findoutp 0 {vcm}
vfindoutn findoutn 0 {vcm}
xfind findinp findinn findoutp findoutn findcon cm vcp vcn findbias 0 findvdd 0 gm_core

* breakpoints every 3 ns from release on hold the step under 2 ns there, because ngspice restarts
* at a tenth of the interval after each one; during a long sleep the step may grow
* the grid starts at the cold release and is moved to the sleep release before that run
vgrid grid 0 pwl(0 0 3n 1 6n 0) td={t_release_cold - 5n} r=0
rgrid grid 0 1k

.control
set num_threads=1
let vcon_start = vcon_min - 0.1
let vcon_stop = vcon_max + 0.1

* vcon for gm_target, from sweeps at v_id = +5 mV and -5 mV
dc vfindcon $&vcon_start $&vcon_stop 0.002
let idiff_plus = vfindoutp#branch - vfindoutn#branch
set sweep_plus = $curplot
alter vfinddiff dc = -0.005
dc vfindcon $&vcon_start $&vcon_stop 0.002
let gm = 1e6 * ({$sweep_plus}.idiff_plus - vfindoutp#branch + vfindoutn#branch) / 0.01
let vcon_target = -1
meas dc vcon_target when gm=$&gm_target rise=1
if vcon_target < 0
  echo Error: gm_target is outside the sweep of VCON
  quit
end
alter vcon dc = $&vcon_target
alter vfindcon dc = $&vcon_target

* settled state, PD = 0
alter vselect dc = 1
op
set settled = $curplot
let gm_settled = 2 * vshort#branch / v_test
let vcm_settled = (v(outp) + v(outn)) / 2
let cm_error = 1000 * (vcm_settled - vcm)
let xa_settled = v(xdut.xa)
let xb_settled = v(xdut.xb)
let g3_settled = v(xdut.g3)
let g5_settled = v(xdut.g5)
let vcpi_settled = v(xdut.vcpi)
let vcni_settled = v(xdut.vcni)
let conpin_settled = v(conpin)
print gm_settled vcm_settled cm_error
print xa_settled xb_settled g3_settled g5_settled vcpi_settled vcni_settled conpin_settled

* the shift of the Io gate line for 0.7 % of Io
alter vbiasscale dc = 1.007
op
let g5_tolerance = abs(v(xdut.g5) - {$settled}.g5_settled)
print g5_tolerance
alter vbiasscale dc = 1

print v_test t_release_cold t_release_sleep
set filetype=binary

* gear integration, because the trapezoidal rule leaves the current through vshort ringing by about 1 %
option method=gear

* cold start
alter vselect dc = 0
let t_stop = t_release_cold + 10u
tran 2n $&t_stop 0 100n
write wake_cold.raw

* sleep start
alter vselect dc = 1
let grid_start = t_release_sleep - 5e-9
alter @vgrid[td] = $&grid_start
let t_stop = t_release_sleep + 10u
tran 2n $&t_stop 0 100n
write wake_sleep.raw
.endc

.end
