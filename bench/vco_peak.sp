vco_peak testbench
* ---------------------------------------------------------------------------
* vco_peak.sp: peak detector output against tank amplitude
* ---------------------------------------------------------------------------
* Each detector sees a differential 8 GHz sine centred on vdd, as the tank
* drives it, through 100 ohm a side (about the tank's resistance at resonance).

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
rp250 sp250 p250 100
rn250 sn250 n250 100
rp400 sp400 p400 100
rn400 sn400 n400 100
rp550 sp550 p550 100
rn550 sn550 n550 100
rp700 sp700 p700 100
rn700 sn700 n700 100

* detectors
x250 p250 n250 vpk250 vdd 0 peak_det
x400 p400 n400 vpk400 vdd 0 peak_det
x550 p550 n550 vpk550 vdd 0 peak_det
x700 p700 n700 vpk700 vdd 0 peak_det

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
.end
