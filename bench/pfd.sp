* pfd: lead, lag and reset pulse widths into the charge pump
* ----------------------------------------------------------------------------
* pfd.sp: phase-detector testbench, three edge offsets
* ----------------------------------------------------------------------------
.param period=4n edge=30p

vsupply vdd 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
xrbias vdd ibias 0 rppd w=1e-6 l=115.8e-6
xrtop vdd vmid 0 rppd w=1e-6 l=40.1e-6
xrbot vmid 0 0 rppd w=1e-6 l=36.9e-6

* zero offset: reference and feedback rise together
vref0 ref0_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref0 ref0_src ref0 200
vfb0 fb0_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rfb0 fb0_src fb0 1k
xdet0 ref0 fb0 up0 upb0 dn0 dnb0 vdd_pfd 0 pfd
xpump0 up0 upb0 dn0 dnb0 vdd 0 vmid vctrl0 ibias vdd 0 cp
vhold0 vctrl0 0 0.575

* reference leads by 200 ps
vref1 ref1_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref1 ref1_src ref1 200
vfb1 fb1_src 0 pulse(0 {vdd} 1.2n {edge} {edge} {period/2-edge} {period})
rfb1 fb1_src fb1 1k
xdet1 ref1 fb1 up1 upb1 dn1 dnb1 vdd 0 pfd
xpump1 up1 upb1 dn1 dnb1 vdd 0 vmid vctrl1 ibias1 vdd 0 cp
xrbias1 vdd ibias1 0 rppd w=1e-6 l=115.8e-6
vhold1 vctrl1 0 0.575

* reference lags by 200 ps
vref2 ref2_src 0 pulse(0 {vdd} 1.2n {edge} {edge} {period/2-edge} {period})
rref2 ref2_src ref2 200
vfb2 fb2_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rfb2 fb2_src fb2 1k
xdet2 ref2 fb2 up2 upb2 dn2 dnb2 vdd 0 pfd
xpump2 up2 upb2 dn2 dnb2 vdd 0 vmid vctrl2 ibias2 vdd 0 cp
xrbias2 vdd ibias2 0 rppd w=1e-6 l=115.8e-6
vhold2 vctrl2 0 0.575

.options method=trap
.control
tran 2p 22n

* widths of the fifth pulses, after start-up
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran width_min_up trig v(up0) val=$vhs rise=5 targ v(up0) val=$vhs fall=5
meas tran width_min_dn trig v(dn0) val=$vhs rise=5 targ v(dn0) val=$vhs fall=5
meas tran width_lead_up trig v(up1) val=$vhs rise=5 targ v(up1) val=$vhs fall=5
meas tran width_lead_dn trig v(dn1) val=$vhs rise=5 targ v(dn1) val=$vhs fall=5
meas tran width_lag_up trig v(up2) val=$vhs rise=5 targ v(up2) val=$vhs fall=5
meas tran width_lag_dn trig v(dn2) val=$vhs rise=5 targ v(dn2) val=$vhs fall=5
meas tran width_reset trig v(xdet0.rstb) val=$vhs fall=5 targ v(xdet0.rstb) val=$vhs rise=5
meas tran supply_pfd avg i(vsupply_pfd) from=10n to=22n

let reset_ps = width_reset*1e12
let min_up_ps = width_min_up*1e12
let min_dn_ps = width_min_dn*1e12
let lead_up_ps = width_lead_up*1e12
let lead_dn_ps = width_lead_dn*1e12
let lag_up_ps = width_lag_up*1e12
let lag_dn_ps = width_lag_dn*1e12
let pfd_power_mw = -supply_pfd*v(vdd)[0]*1e3
print reset_ps
print min_up_ps
print min_dn_ps
print lead_up_ps
print lead_dn_ps
print lag_up_ps
print lag_dn_ps
print pfd_power_mw
.endc
.end
