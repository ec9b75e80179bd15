vco_peak testbench
* ---------------------------------------------------------------------------
* vco_peak.sp: peak detector output against tank amplitude
* ---------------------------------------------------------------------------
* Each detector sees a differential 8 GHz sine centred on vdd, as the tank
* drives it, through 100 ohm a side (about the tank's resistance at resonance).
* Its load on the tank is the power that it draws against the power that the
* coil alone dissipates at the same amplitude, the coil being the tank's
* largest loss.

vsupply vdd 0 {vdd}

* sources, single-ended amplitudes 0.25 0.40 0.55 0.70 V
vp250 sp250 0 sin({vdd} 0.25 8e9)
vn250 sn250 0 sin({vdd} -0.25 8e9)
vp400 sp400 0 sin({vdd} 0.40 8e9)
vn400 sn400 0 sin({vdd} -0.40 8e9)
vp550 sp550 0 sin({vdd} 0.55 8e9)
vn550 sn550 0 sin({vdd} -0.55 8e9)
vp700 sp700 0 sin({vdd} 0.70 8e9)
vn700 sn700 0 sin({vdd} -0.70 8e9)
* ammeters at the detector inputs
vap250 p250 pa250 0
van250 n250 na250 0
vap400 p400 pa400 0
van400 n400 na400 0
vap550 p550 pa550 0
van550 n550 na550 0
vap700 p700 pa700 0
van700 n700 na700 0

rp250 sp250 p250 100
rn250 sn250 n250 100
rp400 sp400 p400 100
rn400 sn400 n400 100
rp550 sp550 p550 100
rn550 sn550 n550 100
rp700 sp700 p700 100
rn700 sn700 n700 100

* detectors
x250 pa250 na250 vpk250 vdd 0 peak_det
x400 pa400 na400 vpk400 vdd 0 peak_det
x550 pa550 na550 vpk550 vdd 0 peak_det
x700 pa700 na700 vpk700 vdd 0 peak_det

* coils at the same amplitudes, centre tap on vdd
vcp250 cp250 0 sin({vdd} 0.25 8e9)
vcn250 cn250 0 sin({vdd} -0.25 8e9)
xcoil250 cp250 cn250 vdd coil
vcp400 cp400 0 sin({vdd} 0.40 8e9)
vcn400 cn400 0 sin({vdd} -0.40 8e9)
xcoil400 cp400 cn400 vdd coil
vcp550 cp550 0 sin({vdd} 0.55 8e9)
vcn550 cn550 0 sin({vdd} -0.55 8e9)
xcoil550 cp550 cn550 vdd coil
vcp700 cp700 0 sin({vdd} 0.70 8e9)
vcn700 cn700 0 sin({vdd} -0.70 8e9)
xcoil700 cp700 cn700 vdd coil

* drops below vdd
e250 d250 0 vdd vpk250 1
e400 d400 0 vdd vpk400 1
e550 d550 0 vdd vpk550 1
e700 d700 0 vdd vpk700 1

.options method=trap
.tran 2.5p 20n 0 2.5p

.meas tran drop_250mv_v avg v(d250) from=15n to=20n
.meas tran drop_400mv_v avg v(d400) from=15n to=20n
.meas tran drop_550mv_v avg v(d550) from=15n to=20n
.meas tran drop_700mv_v avg v(d700) from=15n to=20n
.meas tran fall_400mv_v param='drop_250mv_v-drop_400mv_v'
.meas tran fall_550mv_v param='drop_400mv_v-drop_550mv_v'
.meas tran fall_700mv_v param='drop_550mv_v-drop_700mv_v'

* power into each detector and into each coil over the last 40 cycles
.meas tran pdet250 avg par('v(p250)*i(vap250) + v(n250)*i(van250)') from=15n to=20n
.meas tran pdet400 avg par('v(p400)*i(vap400) + v(n400)*i(van400)') from=15n to=20n
.meas tran pdet550 avg par('v(p550)*i(vap550) + v(n550)*i(van550)') from=15n to=20n
.meas tran pdet700 avg par('v(p700)*i(vap700) + v(n700)*i(van700)') from=15n to=20n
.meas tran pcoil250 avg par('-v(cp250)*i(vcp250) - v(cn250)*i(vcn250)') from=15n to=20n
.meas tran pcoil400 avg par('-v(cp400)*i(vcp400) - v(cn400)*i(vcn400)') from=15n to=20n
.meas tran pcoil550 avg par('-v(cp550)*i(vcp550) - v(cn550)*i(vcn550)') from=15n to=20n
.meas tran pcoil700 avg par('-v(cp700)*i(vcp700) - v(cn700)*i(vcn700)') from=15n to=20n
.meas tran load_250mv_pct param='100*pdet250/pcoil250'
.meas tran load_400mv_pct param='100*pdet400/pcoil400'
.meas tran load_550mv_pct param='100*pdet550/pcoil550'
.meas tran load_700mv_pct param='100*pdet700/pcoil700'
.meas tran load_pct param='max(max(load_250mv_pct, load_400mv_pct), max(load_550mv_pct, load_700mv_pct))'
.end
