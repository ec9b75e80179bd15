PATIQ bias: reference currents and vdd-referred levels
* ---------------------------------------------------------------------------
* bias.sp: bias currents, window levels and amplitude codes
* ---------------------------------------------------------------------------
.options method=trap
.param b0=0 b1=0 b2=1 a0=0 a1=0 a2=0 a3=0

* supplies: the bandgap and the bias block on separate sources
vbgs vddg 0 {vdd}
vbias vdd 0 {vdd}
x1 vbg vddg vddg 0 bandgap

* code bits from logic outputs, about 2 kOhm each
vc2 c2 0 {b2*vdd}
vc1 c1 0 {b1*vdd}
vc0 c0 0 {b0*vdd}
va3 d3 0 {a3*vdd}
va2 d2 0 {a2*vdd}
va1 d1 0 {a1*vdd}
va0 d0 0 {a0*vdd}
rc2 c2 icp2 2k
rc1 c1 icp1 2k
rc0 c0 icp0 2k
ra3 d3 amp3 2k
ra2 d2 amp2 2k
ra1 d1 amp1 2k
ra0 d0 amp0 2k

x2 vbg icp2 icp1 icp0 amp3 amp2 amp1 amp0 icp ivco icml vmid vlo vhi vamp vdd 0 bias

* consumers: the diode-connected NMOS at each ibias pin (vco and cml_div2 sizes from their cells)
vmcp icp icpd 0
vmvco ivco ivcod 0
vmcml icml icmld 0
xdcp icpd icpd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdvco ivcod ivcod 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xdcml icmld icmld 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control

* nominal codes: pump code 4, amplitude code 0
op
let icp_ua = i(vmcp) * 1e6
let ivco_ua = i(vmvco) * 1e6
let icml_ua = i(vmcml) * 1e6
let vhi_v = v(vhi)
let vmid_v = v(vmid)
let vlo_v = v(vlo)
let vmid_error_mv = (v(vmid) - 0.575) * 1e3
let window_asymmetry_mv = (v(vhi) + v(vlo) - 2 * v(vmid)) * 1e3
let vamp0_drop_v = v(vdd) - v(vamp)
let bias_mw = (-i(vbias) - i(vmcp) - i(vmvco) - i(vmcml)) * v(vdd) * 1e3
let bandgap_mw = -i(vbgs) * v(vddg) * 1e3
print icp_ua ivco_ua icml_ua vhi_v vmid_v vlo_v vmid_error_mv window_asymmetry_mv vamp0_drop_v bias_mw bandgap_mw

* values kept in variables, because every op starts a new plot
set icp4 = $&icp_ua
set last = $&vamp0_drop_v
set step_min = 1000
set step_max = 0

* pump trim ends
alterparam b0=0
alterparam b1=0
alterparam b2=0
reset
op
let icp0_ua = i(vmcp) * 1e6
print icp0_ua
set icp0 = $&icp0_ua
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
op
let icp7_ua = i(vmcp) * 1e6
print icp7_ua
set icp7 = $&icp7_ua
let icp_step_pct = ($icp7 - $icp0) / 7 / $icp4 * 100
print icp_step_pct
alterparam b0=0
alterparam b1=0
alterparam b2=1

* amplitude codes 1 to 15, smallest and largest step
alterparam a0=1
alterparam a1=0
alterparam a2=0
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=1
alterparam a2=0
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=1
alterparam a2=0
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=0
alterparam a2=1
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=0
alterparam a2=1
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=1
alterparam a2=1
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=0
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=0
alterparam a2=0
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=0
alterparam a2=0
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=1
alterparam a2=0
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=1
alterparam a2=0
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=0
alterparam a2=1
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=0
alterparam a2=1
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=0
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
op
let drop = v(vdd) - v(vamp)
let step = ($last - drop) * 1e3
if step < $step_min
  set step_min = $&step
end
if step > $step_max
  set step_max = $&step
end
set last = $&drop
let vamp15_drop_v = $last
let step_min_mv = $step_min
let step_max_mv = $step_max
print vamp15_drop_v step_min_mv step_max_mv
.endc
.end
