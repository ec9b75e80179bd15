PATIQ vco nodes: varactor-node pole, tail filter and its bypass
* ---------------------------------------------------------------------------
* vco_node.sp: varactor node pole and noise, tail filter corner, bypass settling
* ---------------------------------------------------------------------------
* Both tank ports sit on the tank supply, so the pair is balanced and does not
* oscillate; every figure here is of a bias network. vctrl comes from a source
* at vmid, the stiffest the loop filter could be, so the pole is the node's own.
.param settle_level=0 ramp=100p

vtank vddt 0 {vdd}
vsupply vdd 0 {vdd}
vvctrl vctrl 0 dc 0.575 ac 1
vsettle settle 0 {settle_level * vdd}
ven en 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* reference current, V/R from a source that steps up with en
vref ref 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xribias ref ibias 0 rppd w=1e-6 l=27e-6 b=0
iprobe ibias 0 dc 0 ac 1u

xvco vddt vddt vctrl b3 b2 b1 b0 t4 t3 t2 t1 t0 en settle ibias vddt 0 vco

.control

* varactor node pole, and the tail filter with settle low
ac dec 100 1e3 1e11
meas ac pole_hz when vdb(xvco.vvar)=-3 fall=1
let varactor_pole_mhz = pole_hz / 1e6
let filter_gain = db(v(xvco.gate) / v(ibias))
meas ac corner_hz when filter_gain=-3 fall=1
let tail_filter_khz = corner_hz / 1e3
print varactor_pole_mhz tail_filter_khz

* noise across one low-half varactor at 1 MHz from its bias network, with vctrl held
noise v(xvco.gp, xvco.vvar) vvctrl lin 2 1e6 1.001e6
setplot noise1
let varactor_noise_nv = onoise_spectrum[0] * 1e9
print varactor_noise_nv

* bypassed filter: en and the reference step up at 0 with settle high
alterparam settle_level=1
reset
tran 2n 2u 0 2n
meas tran gate_end find v(xvco.gate) at=2u
let gate_miss = abs(v(xvco.gate) - gate_end) - 0.01 * gate_end
meas tran gate_s when gate_miss=0 cross=last
meas tran low_end find v(xvco.vgbfl) at=2u
let low_miss = abs(v(xvco.vgbfl) - low_end) - 2e-3
meas tran low_s when low_miss=0 cross=last
meas tran high_end find v(xvco.vgbfh) at=2u
let high_miss = abs(v(xvco.vgbfh) - high_end) - 2e-3
meas tran high_s when high_miss=0 cross=last
let bypass_settle_us = gate_s * 1e6
let varactor_bias_settle_us = max(low_s, high_s) * 1e6
print bypass_settle_us varactor_bias_settle_us

* filter in place from the start, for comparison
alterparam settle_level=0
reset
tran 20n 30u 0 20n
meas tran slow_end find v(xvco.gate) at=30u
let slow_miss = abs(v(xvco.gate) - slow_end) - 0.01 * slow_end
meas tran slow_s when slow_miss=0 cross=last
let filtered_settle_us = slow_s * 1e6
print filtered_settle_us
.endc
.end
