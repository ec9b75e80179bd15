PATIQ comp_kick: comparator kickback on vctrl
* ---------------------------------------------------------------------------
* comp_kick.sp: comparator kickback charge into the loop filter
* ---------------------------------------------------------------------------
* The two window comparators sit on the loop filter as in the core, vlo below
* and vhi above vctrl at the bias block's levels. The filter's DC comes through
* 10 Mohm, so vctrl moves only with the comparators' charge over the run. The
* latches' input filters settle for 1 us before the last whole clock cycle is
* measured.
.options method=trap
.param vlo_set=0.41 vhi_set=0.74 vctrl_set=0.575

vsup vdd 0 {vdd}

* the complement of the 62.5 MHz logic clock, 50 Ohm and 30 ps edges, rising at 8 ns
vclk ck 0 pulse(0 {vdd} 8n 30p 30p 7.97n 16n)
rclk ck clk 50

* thresholds from sources, vctrl on the filter
vlo vlo 0 {vlo_set}
vhi vhi 0 {vhi_set}
vhold hold 0 {vctrl_set}
rhold hold vctrl 10meg
xfilter vctrl 0 lf

* the oscillator's varactor node as it hangs on vctrl: 330 ohm and 1.0 pF
xvar_r vctrl vvar 0 rppd w=2e-6 l=2.2e-6
xvar_c vvar 0 cap_cmim w=25.8e-6 l=25.8e-6
.ic v(vctrl)={vctrl_set} v(xfilter.vzero)={vctrl_set} v(vvar)={vctrl_set}

* the filter's charge into each comparator through an ammeter
vlo_sense vctrl vctrl_lo 0
vhi_sense vctrl vctrl_hi 0
xclo vlo vctrl_lo clk outlo vdd 0 wcomp
xchi vctrl_hi vhi clk outhi vdd 0 wcomp

* load: a logic input on each output
xnl fl outlo 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xpl fl outlo vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnh fh outhi 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xph fh outhi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
cfl fl 0 2f
cfh fh 0 2f

.tran 5p 1200n 0 20p

.control
run

* charge that the filter gives both comparators over the cycle from 1176 ns
let iin = i(vlo_sense) + i(vhi_sense)
let qin = integ(iin)
meas tran q0 find qin at=1176n
meas tran qmax max qin from=1176n to=1192n
meas tran qmin min qin from=1176n to=1192n
meas tran q1 find qin at=1192n
let kick_fc = max(abs(qmax - q0), abs(qmin - q0)) * 1e15
let kick_net_fc = (q1 - q0) * 1e15

* vctrl over the same cycle, and its area, which sets the oscillator's phase step
meas tran vstart find v(vctrl) at=1176n
meas tran vmax max v(vctrl) from=1176n to=1192n
meas tran vmin min v(vctrl) from=1176n to=1192n
let kick_mv = (vmax - vmin) * 1e3
let area = integ(v(vctrl) - vstart)
meas tran area0 find area at=1176n
meas tran areamax max area from=1176n to=1192n
meas tran areamin min area from=1176n to=1192n
let kick_mvns = max(abs(areamax - area0), abs(areamin - area0)) * 1e12
print kick_fc kick_net_fc kick_mv kick_mvns
.endc
.end
