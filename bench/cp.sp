* cp: charge pump current, matching, leakage and preset
* ----------------------------------------------------------------------------
* cp.sp: charge-pump testbench, DC sweeps and preset transient
* ----------------------------------------------------------------------------

* supplies and references
vsupply vdd 0 {vdd}
xrbias vdd bias_drop 0 rppd w=1e-6 l=115.8e-6
vbias bias_drop ibias 0
xrtop vdd vmid 0 rppd w=1e-6 l=40.1e-6
xrbot vmid 0 0 rppd w=1e-6 l=36.9e-6
xrtop_low vdd vmid_low 0 rppd w=1e-6 l=40.1e-6
xrbot_low vmid_low 0 0 rppd w=1e-6 l=36.9e-6
xrtop_high vdd vmid_high 0 rppd w=1e-6 l=40.1e-6
xrbot_high vmid_high 0 0 rppd w=1e-6 l=36.9e-6

* switch drive at DC levels, altered for each sweep
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0

* pump under DC test, vctrl held by a source
vctl vctrl 0 0.575
xpump up upb dn dnb en preset vmid vctrl ibias vdd 0 cp

* preset from 0 V and from vdd, each into its own filter
vpreset_on preset_on 0 {vdd}
xrbias_low vdd ibias_low 0 rppd w=1e-6 l=115.8e-6
xlow 0 vdd 0 vdd 0 preset_on vmid_low vlow ibias_low vdd 0 cp
xfilter_low vlow 0 lf
xrbias_high vdd ibias_high 0 rppd w=1e-6 l=115.8e-6
xhigh 0 vdd 0 vdd 0 preset_on vmid_high vhigh ibias_high vdd 0 cp
xfilter_high vhigh 0 lf
.ic v(vlow)=0 v(xfilter_low.vzero)=0 v(vhigh)={vdd} v(xfilter_high.vzero)={vdd}

.options method=trap
.control
op
set plot_op = "$curplot"
let supply = v(vdd)
set vsup = "$&supply"
let ibias_ua = i(vbias)*1e6
print ibias_ua

* up and dn currents over vctrl with en high
alter vup dc=$vsup
alter vupb dc=0
dc vctl 0.30 1.00 0.01
set plot_up = "$curplot"
let iup = i(vctl)
alter vup dc=0
alter vupb dc=$vsup
alter vdn dc=$vsup
alter vdnb dc=0
dc vctl 0.30 1.00 0.01
let idn = -i(vctl)
let iup = {$plot_up}.iup
let mm = abs(iup-idn)/((iup+idn)/2)*100
let window = mm[5,50]
let mismatch_pct = vecmax(window)
print mismatch_pct

* highest vctrl, up to vdd - 0.34 V, below which every point matches within 2 %
let match_high_v = 0.80
let top = {$plot_op}.supply - 0.34
let k = 51
while k < 71
  if mm[k] > 2
    break
  end
  if v(vctrl)[k] > top + 0.001
    break
  end
  let match_high_v = v(vctrl)[k]
  let k = k + 1
end
print match_high_v

* pump current at the window centre, and scaled to exactly 25 uA into ibias
let icp_raw_ua = (iup[27]+idn[27])/2*1e6
let icp_ua = icp_raw_ua*25/{$plot_op}.ibias_ua
print icp_raw_ua
print icp_ua

* leakage into vctrl with en low, in every switch state
alter ven dc=0
dc vctl 0.35 0.80 0.01
let leak = vecmax(abs(i(vctl)))
set leak_off = "$&leak"
alter vup dc=$vsup
alter vupb dc=0
dc vctl 0.35 0.80 0.01
let leak = vecmax(abs(i(vctl)))
set leak_up = "$&leak"
alter vdn dc=$vsup
alter vdnb dc=0
dc vctl 0.35 0.80 0.01
let leak = vecmax(abs(i(vctl)))
set leak_both = "$&leak"
alter vup dc=0
alter vupb dc=$vsup
dc vctl 0.35 0.80 0.01
let leak = vecmax(abs(i(vctl)))
let leak_na = 1e9*max(max(leak, $leak_off), max($leak_up, $leak_both))
print leak_na

* preset for 1 us from vctrl at 0 V and at vdd
tran 1n 1u
let last = length(time) - 1
let error_low = abs(v(vlow)[last] - v(vmid_low)[last])
let error_high = abs(v(vhigh)[last] - v(vmid_high)[last])
let preset_error_mv = 1000*max(error_low, error_high)
print preset_error_mv
let preset_low_mv = 1000*error_low
let preset_high_mv = 1000*error_high
print preset_low_mv
print preset_high_mv
.endc
.end
