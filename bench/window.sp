PATIQ window: window comparators' decisions over vctrl
* ---------------------------------------------------------------------------
* window.sp: window comparators' decisions over vctrl
* ---------------------------------------------------------------------------
.options method=trap

vsup vdd 0 {vdd}

* the complement of the 62.5 MHz logic clock, 50 Ohm and 30 ps edges, rising at 8 ns
vclk ck 0 pulse(0 {vdd} 8n 30p 30p 7.97n 16n)
rclk ck clk 50

* thresholds at the bias block's levels, which come from the bandgap
vlo vlo 0 0.41
vhi vhi 0 0.74

* vctrl steps through the window and past its ends, 40 clock cycles a level, and
* back to 0.30 V. Every level is at least 25 mV from a threshold.
vvctrl vctrl 0 pwl(0n 0.3 640n 0.3 641n 0.35 1280n 0.35 1281n 0.385 1920n 0.385
+ 1921n 0.435 2560n 0.435 2561n 0.575 3200n 0.575 3201n 0.715 3840n 0.715
+ 3841n 0.765 4480n 0.765 4481n 0.8 5120n 0.8 5121n 0.85 5760n 0.85
+ 5761n 0.3 6400n 0.3)

* the two window comparators as in the core
xclo vlo vctrl clk outlo vdd 0 wcomp
xchi vctrl vhi clk outhi vdd 0 wcomp

* load: a logic input on each output
xnl fl outlo 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xpl fl outlo vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnh fh outhi 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xph fh outhi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
cfl fl 0 2f
cfh fh 0 2f

.tran 20p 6400n 0 80p

.control
run
let half = v(vdd)[0] / 2

* outputs at the logic's last read of each level
meas tran lo0 find v(outlo) at=639.5n
meas tran hi0 find v(outhi) at=639.5n
meas tran lo1 find v(outlo) at=1279.5n
meas tran hi1 find v(outhi) at=1279.5n
meas tran lo2 find v(outlo) at=1919.5n
meas tran hi2 find v(outhi) at=1919.5n
meas tran lo3 find v(outlo) at=2559.5n
meas tran hi3 find v(outhi) at=2559.5n
meas tran lo4 find v(outlo) at=3199.5n
meas tran hi4 find v(outhi) at=3199.5n
meas tran lo5 find v(outlo) at=3839.5n
meas tran hi5 find v(outhi) at=3839.5n
meas tran lo6 find v(outlo) at=4479.5n
meas tran hi6 find v(outhi) at=4479.5n
meas tran lo7 find v(outlo) at=5119.5n
meas tran hi7 find v(outhi) at=5119.5n
meas tran lo8 find v(outlo) at=5759.5n
meas tran hi8 find v(outhi) at=5759.5n
meas tran lo9 find v(outlo) at=6399.5n
meas tran hi9 find v(outhi) at=6399.5n
let errors = 0
let errors = errors + ((lo0 gt half) ne 1) + ((hi0 gt half) ne 0)
let errors = errors + ((lo1 gt half) ne 1) + ((hi1 gt half) ne 0)
let errors = errors + ((lo2 gt half) ne 1) + ((hi2 gt half) ne 0)
let errors = errors + ((lo3 gt half) ne 0) + ((hi3 gt half) ne 0)
let errors = errors + ((lo4 gt half) ne 0) + ((hi4 gt half) ne 0)
let errors = errors + ((lo5 gt half) ne 0) + ((hi5 gt half) ne 0)
let errors = errors + ((lo6 gt half) ne 0) + ((hi6 gt half) ne 1)
let errors = errors + ((lo7 gt half) ne 0) + ((hi7 gt half) ne 1)
let errors = errors + ((lo8 gt half) ne 0) + ((hi8 gt half) ne 1)
let errors = errors + ((lo9 gt half) ne 1) + ((hi9 gt half) ne 0)
print errors

* supply power of both comparators over the last level
meas tran iavg avg i(vsup) from=5760n to=6400n
let window_uw = abs(iavg) * v(vdd)[0] * 1e6
print window_uw
.endc
.end
