* lf: loop filter R, C1 and C2 seen from vctrl
* ----------------------------------------------------------------------------
* lf.sp: loop-filter testbench, admittance at two frequencies
* ----------------------------------------------------------------------------
* Y = jw*C2 + 1/(R + 1/(jw*C1)). At 1 kHz Y is jw*(C1 + C2); at 100 MHz the
* C1 branch is 59 ohm against 8 kohm, so Re(Y) gives 1/R and Im(Y) gives w*C2.

vdrive vctrl 0 dc 0.575 ac 1
xfilter vctrl 0 lf

.control
ac lin 1 1k 1k
let y_low = -i(vdrive)
let c_total = imag(y_low)/(2*pi*1e3)
ac lin 1 100meg 100meg
let y_high = -i(vdrive)
let r_series = 1/real(y_high)
let c_shunt = imag(y_high)/(2*pi*1e8)
let c_series = ac1.c_total - c_shunt

let r_kohm = r_series/1e3
let c1_pf = c_series*1e12
let c2_pf = c_shunt*1e12
let zero_mhz = 1/(2*pi*r_series*c_series)/1e6
let pole_mhz = (c_series + c_shunt)/(2*pi*r_series*c_series*c_shunt)/1e6
print r_kohm
print c1_pf
print c2_pf
print zero_mhz
print pole_mhz
.endc
.end
