* ---------------------------------------------------------------------------
* core.spice: PATIQ PLL core, every analog block
* ---------------------------------------------------------------------------
.subckt patiq_core ref fb clk fbclk vctrl out_i out_q out_ib out_qb amp_hi vctrl_lo vctrl_hi
+ band[3] band[2] band[1] band[0] tail[4] tail[3] tail[2] tail[1] tail[0]
+ icp[2] icp[1] icp[0] amp[3] amp[2] amp[1] amp[0]
+ osc_en settle pump_en preset vdd vss

* reference and bias
xbandgap vbg vdd vdd vss bandgap
xbias vbg icp[2] icp[1] icp[0] amp[3] amp[2] amp[1] amp[0]
+ ibias_cp ibias_vco ibias_cml vmid vlo vhi vamp vdd vss bias

* phase detector, pump and filter
xpfd ref fb pump_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb pump_en preset vmid vctrl ibias_cp vdd vss cp
xlf vctrl vss lf

* oscillator and tank
xvco tankp tankn vctrl band[3] band[2] band[1] band[0] tail[4] tail[3] tail[2] tail[1] tail[0]
+ osc_en settle ibias_vco vdd vss vco
xcoil tankp tankn vdd coil
xpeak tankp tankn vpk vdd vss peak_det

* quadrature divider and outputs
xdiv tankp tankn i ib q qb ibias_cml vdd vss cml_div2
xout i ib q qb osc_en out_i out_q out_ib out_qb vdd vss outputs

* feedback divider; fb drives only the PFD's buffer, fbb the count chain
xfb out_i fb fbb vdd vss div16

* logic clock and count clock
xrefdiv ref clk clkb vdd vss div4
xfbdiv fbb fbclk fbclkb vdd vss div4

* comparators, evaluated on the falling edge of clk
xcamp vpk vamp clkb amp_hi vdd vss comp
xclo vlo vctrl clkb vctrl_lo vdd vss comp
xchi vctrl vhi clkb vctrl_hi vdd vss comp

* wire loads
xw_vctrl vctrl vss cparasitic C=10f
xw_fb fb vss cparasitic C=5f
xw_fbb fbb vss cparasitic C=3f
xw_ref ref vss cparasitic C=5f
xw_vpk vpk vss cparasitic C=5f
xw_clkb clkb vss cparasitic C=3f
xw_fbclkb fbclkb vss cparasitic C=2f
.ends patiq_core
