* ---------------------------------------------------------------------------
* core.spice: PATIQ PLL core, every analog block
* ---------------------------------------------------------------------------
.subckt patiq_core ref fb clk fbclk vctrl out_i out_q out_ib out_qb amp_hi vctrl_lo vctrl_hi phase_wide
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
xwide upb dnb phase_wide vdd vss phase_wide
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
xfbdiv fbb_drive fbclk fbclkb vdd vss div4

* count clock buffer
* The count chain's first stage loads fbb differently in its two states, which moved fb's edge by
* 4 ps every other cycle. Two inverters give the last feedback stage the same load every cycle.
* least size, so fbb carries about 1.5 fF of gate
xmfbn1 fbb_inv fbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfbp1 fbb_inv fbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* twice the first, for the count chain's 7 um of clock gate
xmfbn2 fbb_drive fbb_inv vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmfbp2 fbb_drive fbb_inv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* comparators, evaluated on the falling edge of clk
xcamp vpk vamp clkb amp_hi vdd vss comp
xclo vlo vctrl clkb vctrl_lo vdd vss wcomp
xchi vctrl vhi clkb vctrl_hi vdd vss wcomp

* wire loads
xw_vctrl vctrl vss cparasitic C=10f
xw_phase_wide phase_wide vss cparasitic C=5f
xw_fb fb vss cparasitic C=5f
xw_fbb fbb vss cparasitic C=3f
xw_ref ref vss cparasitic C=5f
xw_vpk vpk vss cparasitic C=5f
xw_clkb clkb vss cparasitic C=3f
xw_fbclkb fbclkb vss cparasitic C=2f
xw_fbb_inv fbb_inv vss cparasitic C=1f
xw_tankp tankp vss cparasitic C=2f
xw_tankn tankn vss cparasitic C=2f
xw_fbb_drive fbb_drive vss cparasitic C=2f
.ends patiq_core
