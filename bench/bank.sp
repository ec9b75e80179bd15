PATIQ vco bank: tank capacitance of each band code
* ---------------------------------------------------------------------------
* bank.sp: differential tank capacitance at 8 GHz, 16 band codes
* ---------------------------------------------------------------------------
* Each cell's tank ports sit on vdd through a balanced ac source, so no cell
* oscillates and the capacitance comes from the small-signal tank current at
* the operating point. vctrl is at vmid and the tail code is 16 in every cell.

vsupply vdd 0 {vdd}
vvctrl  vctrl 0 0.575
ven     en 0 {vdd}

* band 0
vp00 tp00 vdd dc 0 ac 0.5
vn00 tn00 vdd dc 0 ac 0.5 180
xr00 vdd ib00 0 rppd w=1e-6 l=27e-6 b=0
x00  tp00 tn00 vctrl 0   0   0   0   vdd 0 0 0 0 en 0 ib00 vdd 0 vco

* band 1
vp01 tp01 vdd dc 0 ac 0.5
vn01 tn01 vdd dc 0 ac 0.5 180
xr01 vdd ib01 0 rppd w=1e-6 l=27e-6 b=0
x01  tp01 tn01 vctrl 0   0   0   vdd vdd 0 0 0 0 en 0 ib01 vdd 0 vco

* band 2
vp02 tp02 vdd dc 0 ac 0.5
vn02 tn02 vdd dc 0 ac 0.5 180
xr02 vdd ib02 0 rppd w=1e-6 l=27e-6 b=0
x02  tp02 tn02 vctrl 0   0   vdd 0   vdd 0 0 0 0 en 0 ib02 vdd 0 vco

* band 3
vp03 tp03 vdd dc 0 ac 0.5
vn03 tn03 vdd dc 0 ac 0.5 180
xr03 vdd ib03 0 rppd w=1e-6 l=27e-6 b=0
x03  tp03 tn03 vctrl 0   0   vdd vdd vdd 0 0 0 0 en 0 ib03 vdd 0 vco

* band 4
vp04 tp04 vdd dc 0 ac 0.5
vn04 tn04 vdd dc 0 ac 0.5 180
xr04 vdd ib04 0 rppd w=1e-6 l=27e-6 b=0
x04  tp04 tn04 vctrl 0   vdd 0   0   vdd 0 0 0 0 en 0 ib04 vdd 0 vco

* band 5
vp05 tp05 vdd dc 0 ac 0.5
vn05 tn05 vdd dc 0 ac 0.5 180
xr05 vdd ib05 0 rppd w=1e-6 l=27e-6 b=0
x05  tp05 tn05 vctrl 0   vdd 0   vdd vdd 0 0 0 0 en 0 ib05 vdd 0 vco

* band 6
vp06 tp06 vdd dc 0 ac 0.5
vn06 tn06 vdd dc 0 ac 0.5 180
xr06 vdd ib06 0 rppd w=1e-6 l=27e-6 b=0
x06  tp06 tn06 vctrl 0   vdd vdd 0   vdd 0 0 0 0 en 0 ib06 vdd 0 vco

* band 7
vp07 tp07 vdd dc 0 ac 0.5
vn07 tn07 vdd dc 0 ac 0.5 180
xr07 vdd ib07 0 rppd w=1e-6 l=27e-6 b=0
x07  tp07 tn07 vctrl 0   vdd vdd vdd vdd 0 0 0 0 en 0 ib07 vdd 0 vco

* band 8
vp08 tp08 vdd dc 0 ac 0.5
vn08 tn08 vdd dc 0 ac 0.5 180
xr08 vdd ib08 0 rppd w=1e-6 l=27e-6 b=0
x08  tp08 tn08 vctrl vdd 0   0   0   vdd 0 0 0 0 en 0 ib08 vdd 0 vco

* band 9
vp09 tp09 vdd dc 0 ac 0.5
vn09 tn09 vdd dc 0 ac 0.5 180
xr09 vdd ib09 0 rppd w=1e-6 l=27e-6 b=0
x09  tp09 tn09 vctrl vdd 0   0   vdd vdd 0 0 0 0 en 0 ib09 vdd 0 vco

* band 10
vp10 tp10 vdd dc 0 ac 0.5
vn10 tn10 vdd dc 0 ac 0.5 180
xr10 vdd ib10 0 rppd w=1e-6 l=27e-6 b=0
x10  tp10 tn10 vctrl vdd 0   vdd 0   vdd 0 0 0 0 en 0 ib10 vdd 0 vco

* band 11
vp11 tp11 vdd dc 0 ac 0.5
vn11 tn11 vdd dc 0 ac 0.5 180
xr11 vdd ib11 0 rppd w=1e-6 l=27e-6 b=0
x11  tp11 tn11 vctrl vdd 0   vdd vdd vdd 0 0 0 0 en 0 ib11 vdd 0 vco

* band 12
vp12 tp12 vdd dc 0 ac 0.5
vn12 tn12 vdd dc 0 ac 0.5 180
xr12 vdd ib12 0 rppd w=1e-6 l=27e-6 b=0
x12  tp12 tn12 vctrl vdd vdd 0   0   vdd 0 0 0 0 en 0 ib12 vdd 0 vco

* band 13
vp13 tp13 vdd dc 0 ac 0.5
vn13 tn13 vdd dc 0 ac 0.5 180
xr13 vdd ib13 0 rppd w=1e-6 l=27e-6 b=0
x13  tp13 tn13 vctrl vdd vdd 0   vdd vdd 0 0 0 0 en 0 ib13 vdd 0 vco

* band 14
vp14 tp14 vdd dc 0 ac 0.5
vn14 tn14 vdd dc 0 ac 0.5 180
xr14 vdd ib14 0 rppd w=1e-6 l=27e-6 b=0
x14  tp14 tn14 vctrl vdd vdd vdd 0   vdd 0 0 0 0 en 0 ib14 vdd 0 vco

* band 15
vp15 tp15 vdd dc 0 ac 0.5
vn15 tn15 vdd dc 0 ac 0.5 180
xr15 vdd ib15 0 rppd w=1e-6 l=27e-6 b=0
x15  tp15 tn15 vctrl vdd vdd vdd vdd vdd 0 0 0 0 en 0 ib15 vdd 0 vco

.control
ac lin 1 8e9 8e9
let omega = 2 * pi * 8e9

* capacitance of each code
let cap_band00_ff = 1e15 * imag((i(vn00) - i(vp00)) / (2 * (v(tp00) - v(tn00)))) / omega
let cap_band01_ff = 1e15 * imag((i(vn01) - i(vp01)) / (2 * (v(tp01) - v(tn01)))) / omega
let cap_band02_ff = 1e15 * imag((i(vn02) - i(vp02)) / (2 * (v(tp02) - v(tn02)))) / omega
let cap_band03_ff = 1e15 * imag((i(vn03) - i(vp03)) / (2 * (v(tp03) - v(tn03)))) / omega
let cap_band04_ff = 1e15 * imag((i(vn04) - i(vp04)) / (2 * (v(tp04) - v(tn04)))) / omega
let cap_band05_ff = 1e15 * imag((i(vn05) - i(vp05)) / (2 * (v(tp05) - v(tn05)))) / omega
let cap_band06_ff = 1e15 * imag((i(vn06) - i(vp06)) / (2 * (v(tp06) - v(tn06)))) / omega
let cap_band07_ff = 1e15 * imag((i(vn07) - i(vp07)) / (2 * (v(tp07) - v(tn07)))) / omega
let cap_band08_ff = 1e15 * imag((i(vn08) - i(vp08)) / (2 * (v(tp08) - v(tn08)))) / omega
let cap_band09_ff = 1e15 * imag((i(vn09) - i(vp09)) / (2 * (v(tp09) - v(tn09)))) / omega
let cap_band10_ff = 1e15 * imag((i(vn10) - i(vp10)) / (2 * (v(tp10) - v(tn10)))) / omega
let cap_band11_ff = 1e15 * imag((i(vn11) - i(vp11)) / (2 * (v(tp11) - v(tn11)))) / omega
let cap_band12_ff = 1e15 * imag((i(vn12) - i(vp12)) / (2 * (v(tp12) - v(tn12)))) / omega
let cap_band13_ff = 1e15 * imag((i(vn13) - i(vp13)) / (2 * (v(tp13) - v(tn13)))) / omega
let cap_band14_ff = 1e15 * imag((i(vn14) - i(vp14)) / (2 * (v(tp14) - v(tn14)))) / omega
let cap_band15_ff = 1e15 * imag((i(vn15) - i(vp15)) / (2 * (v(tp15) - v(tn15)))) / omega
print cap_band00_ff cap_band01_ff cap_band02_ff cap_band03_ff
print cap_band04_ff cap_band05_ff cap_band06_ff cap_band07_ff
print cap_band08_ff cap_band09_ff cap_band10_ff cap_band11_ff
print cap_band12_ff cap_band13_ff cap_band14_ff cap_band15_ff

* steps between adjacent codes, against the mean step
compose caps values cap_band00_ff cap_band01_ff cap_band02_ff cap_band03_ff cap_band04_ff cap_band05_ff cap_band06_ff cap_band07_ff cap_band08_ff cap_band09_ff cap_band10_ff cap_band11_ff cap_band12_ff cap_band13_ff cap_band14_ff cap_band15_ff
let steps = caps[1,15] - caps[0,14]
let mean_step_ff = (cap_band15_ff - cap_band00_ff) / 15
let step_min_ratio = vecmin(steps) / mean_step_ff
let step_max_ratio = vecmax(steps) / mean_step_ff

* ratio farthest from 1, sign kept
let below = (1 - step_min_ratio) gt (step_max_ratio - 1)
let step_worst_ratio = below * step_min_ratio + (1 - below) * step_max_ratio
print mean_step_ff step_min_ratio step_max_ratio step_worst_ratio
.endc
.end
