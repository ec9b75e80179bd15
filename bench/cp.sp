* cp: charge pump current, matching, leakage, preset and charge in phase
* ----------------------------------------------------------------------------
* cp.sp: charge-pump testbench, DC, preset, in-phase charge, replica loop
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
ven_pfd en_pfd 0 pwl(0 0 0.5n 0 0.53n {vdd})

* pump under DC test, vctrl held by a source
vctl vctrl 0 dc 0.575 ac 1
xpump up upb dn dnb en preset vmid vctrl ibias vdd 0 cp

* preset from 0 V and from vdd, each into its own filter
vpreset_on preset_on 0 {vdd}
xrbias_low vdd ibias_low 0 rppd w=1e-6 l=115.8e-6
xlow 0 vdd 0 vdd 0 preset_on vmid_low vlow ibias_low vdd 0 cp
xfilter_low vlow 0 lf
xrbias_high vdd ibias_high 0 rppd w=1e-6 l=115.8e-6
xhigh 0 vdd 0 vdd 0 preset_on vmid_high vhigh ibias_high vdd 0 cp
xfilter_high vhigh 0 lf
* in phase: ref and fb from identical drivers through the pfd, one set for each held vctrl
.param period=4n edge=30p phase_start=2u

vref350 ref350_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrref350 ref350_src ref350 0 rppd w=2e-6 l=1.54e-6
xnref350 ref350_load ref350 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpref350 ref350_load ref350 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vfb350 fb350_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrfb350 fb350_src fb350 0 rppd w=2e-6 l=1.54e-6
xnfb350 fb350_load fb350 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpfb350 fb350_load fb350 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdet350 ref350 fb350 en_pfd up350 upb350 dn350 dnb350 vdd 0 pfd
xrbias350 vdd ibias350 0 rppd w=1e-6 l=115.8e-6
xphase350 up350 upb350 dn350 dnb350 vdd 0 vmid vhold350 ibias350 vdd 0 cp
xwide_350 upb350 dnb350 wide_350 vdd 0 phase_wide
cwide_350 wide_350 0 5f
vhold350 vhold350 0 0.35

vref450 ref450_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrref450 ref450_src ref450 0 rppd w=2e-6 l=1.54e-6
xnref450 ref450_load ref450 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpref450 ref450_load ref450 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vfb450 fb450_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrfb450 fb450_src fb450 0 rppd w=2e-6 l=1.54e-6
xnfb450 fb450_load fb450 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpfb450 fb450_load fb450 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdet450 ref450 fb450 en_pfd up450 upb450 dn450 dnb450 vdd 0 pfd
xrbias450 vdd ibias450 0 rppd w=1e-6 l=115.8e-6
xphase450 up450 upb450 dn450 dnb450 vdd 0 vmid vhold450 ibias450 vdd 0 cp
xwide_450 upb450 dnb450 wide_450 vdd 0 phase_wide
cwide_450 wide_450 0 5f
vhold450 vhold450 0 0.45

vref575 ref575_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrref575 ref575_src ref575 0 rppd w=2e-6 l=1.54e-6
xnref575 ref575_load ref575 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpref575 ref575_load ref575 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vfb575 fb575_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrfb575 fb575_src fb575 0 rppd w=2e-6 l=1.54e-6
xnfb575 fb575_load fb575 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpfb575 fb575_load fb575 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdet575 ref575 fb575 en_pfd up575 upb575 dn575 dnb575 vdd 0 pfd
xrbias575 vdd ibias575 0 rppd w=1e-6 l=115.8e-6
xphase575 up575 upb575 dn575 dnb575 vdd 0 vmid vhold575 ibias575 vdd 0 cp
xwide_575 upb575 dnb575 wide_575 vdd 0 phase_wide
cwide_575 wide_575 0 5f
vhold575 vhold575 0 0.575

vref700 ref700_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrref700 ref700_src ref700 0 rppd w=2e-6 l=1.54e-6
xnref700 ref700_load ref700 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpref700 ref700_load ref700 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vfb700 fb700_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrfb700 fb700_src fb700 0 rppd w=2e-6 l=1.54e-6
xnfb700 fb700_load fb700 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpfb700 fb700_load fb700 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdet700 ref700 fb700 en_pfd up700 upb700 dn700 dnb700 vdd 0 pfd
xrbias700 vdd ibias700 0 rppd w=1e-6 l=115.8e-6
xphase700 up700 upb700 dn700 dnb700 vdd 0 vmid vhold700 ibias700 vdd 0 cp
xwide_700 upb700 dnb700 wide_700 vdd 0 phase_wide
cwide_700 wide_700 0 5f
vhold700 vhold700 0 0.70

vref800 ref800_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrref800 ref800_src ref800 0 rppd w=2e-6 l=1.54e-6
xnref800 ref800_load ref800 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpref800 ref800_load ref800 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vfb800 fb800_src 0 pulse(0 {vdd} {phase_start} {edge} {edge} {period/2-edge} {period})
xrfb800 fb800_src fb800 0 rppd w=2e-6 l=1.54e-6
xnfb800 fb800_load fb800 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpfb800 fb800_load fb800 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdet800 ref800 fb800 en_pfd up800 upb800 dn800 dnb800 vdd 0 pfd
xrbias800 vdd ibias800 0 rppd w=1e-6 l=115.8e-6
xphase800 up800 upb800 dn800 dnb800 vdd 0 vmid vhold800 ibias800 vdd 0 cp
xwide_800 upb800 dnb800 wide_800 vdd 0 phase_wide
cwide_800 wide_800 0 5f
vhold800 vhold800 0 0.80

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

* pump current at the window centre from the bias resistor
let icp_raw_ua = (iup[27]+idn[27])/2*1e6
print icp_raw_ua
set icp_raw = "$&icp_raw_ua"

* pump current at the window centre for exactly 25 uA into ibias
* The source in series with the bias resistor is trimmed for 25 uA, because the mirror's
* ratio falls with its current and a linear scaling misreads it by up to 3.5 %.
alter vup dc=0
alter vupb dc=$vsup
alter vdn dc=0
alter vdnb dc=$vsup
dc vbias -0.3 0.4 0.002
let ibias_sweep = i(vbias)
meas dc trim_v when ibias_sweep=25e-6
let ibias_trim_mv = trim_v*1e3
print ibias_trim_mv
alter vbias dc=$&trim_v
alter vup dc=$vsup
alter vupb dc=0
dc vctl 0.30 1.00 0.01
set plot_up_trim = "$curplot"
let iup_trim = i(vctl)
alter vup dc=0
alter vupb dc=$vsup
alter vdn dc=$vsup
alter vdnb dc=0
dc vctl 0.30 1.00 0.01
let idn_trim = -i(vctl)
let iup_trim = {$plot_up_trim}.iup_trim
let icp_ua = (iup_trim[27]+idn_trim[27])/2*1e6
print icp_ua
alter vbias dc=0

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

* replica loop gain from the closed loop, rmid/(vctrl - rmid), worst over the window
alter ven dc=$vsup
alter vup dc=0
alter vupb dc=$vsup
alter vdn dc=0
alter vdnb dc=$vsup
set margin = 180
foreach level 0.35 0.575 0.80
  alter vctl dc=$level
  ac dec 20 10k 10g
  let loop = v(xpump.rmid)/(v(vctrl) - v(xpump.rmid))
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac unity_hz when gain_db=0 fall=1
  meas ac phase_at find phase_deg at=unity_hz
  let here = 180 + phase_at
  print unity_hz here
  if here < $margin
    set margin = "$&here"
  end
end
let replica_pm_deg = $margin
print replica_pm_deg

* net charge a cycle in phase over cycles 4 to 7, between mid-cycle points; the drivers start only now
alterparam phase_start=1n
reset
tran 2p 31n
set worst = 0
foreach tag 350 450 575 700 800
  meas tran charge_$tag integ i(vhold$tag) from=15n to=31n
  let charge_fc_$tag = charge_$tag/4*1e15
  print charge_fc_$tag
  let size = abs(charge_fc_$tag)
  if size > $worst
    set worst = "$&size"
  end
end
let charge_in_phase_ps = $worst/$icp_raw*1e3
print charge_in_phase_ps
.endc
.end
