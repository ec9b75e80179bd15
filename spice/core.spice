* ---------------------------------------------------------------------------
* core.spice: PATIQ PLL core, every analog block
* ---------------------------------------------------------------------------
* The logic's comparators and its two divide-by-4 chains are not placed here.
* They load fb, ref, vctrl and vpk by one TSPC or comparator input each.

.subckt patiq_core ref fb vctrl out_i out_q out_ib out_qb
+ band[3] band[2] band[1] band[0] tail[4] tail[3] tail[2] tail[1] tail[0]
+ icp[2] icp[1] icp[0] amp[3] amp[2] amp[1] amp[0]
+ osc_en pump_en preset vdd vss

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
+ osc_en ibias_vco vdd vss vco
xcoil tankp tankn vdd coil
xpeak tankp tankn vpk vdd vss peak_det

* quadrature divider and outputs
xdiv tankp tankn i ib q qb ibias_cml vdd vss cml_div2
xout i ib q qb osc_en out_i out_q out_ib out_qb vdd vss outputs

* feedback divider
xfb out_i fb vdd vss div16

* wire loads
xw_vctrl vctrl vss cparasitic C=10f
xw_fb fb vss cparasitic C=5f
xw_ref ref vss cparasitic C=5f
.ends patiq_core
