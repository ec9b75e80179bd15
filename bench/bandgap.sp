PATIQ bandgap: start-up from a supply ramp and output level
* ---------------------------------------------------------------------------
* bandgap.sp: bandgap start-up and vbg from a supply ramp
* ---------------------------------------------------------------------------
.options method=trap

* supply ramp, enable follows the supply; the load has its own source
vsup vdd 0 pwl(0 0 1u {vdd})
vload vddl 0 pwl(0 0 1u {vdd})
x1 vbg vdd vdd 0 bandgap

* load: the bias block at code 4 and amplitude code 8, with its consumers
x2 vbg vddl 0 0 vddl 0 0 0 icp ivco icml vmid vlo vhi vamp vddl 0 bias
xdcp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdvco ivco ivco 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xdcml icml icml 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.tran 5n 10u

.control
run

* settling: last time vbg is more than 1 % from its final value, counted from the ramp start
meas tran vbg_v find v(vbg) at=10u
let miss = abs(v(vbg) - vbg_v) - 0.01 * vbg_v
meas tran start_s when miss=0 cross=last
let start_us = start_s * 1e6
print start_us

meas tran isup find i(vsup) at=10u
let bandgap_uw = -isup * v(vdd)[length(v(vdd)) - 1] * 1e6
print bandgap_uw
.endc
.end
