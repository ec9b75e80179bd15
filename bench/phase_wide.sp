PATIQ phase_wide: pulse width at which the detector fires, and its hold
* ---------------------------------------------------------------------------
* phase_wide.sp: wide-pulse detector testbench behind the pfd and pump
* ---------------------------------------------------------------------------
* A first short run takes the in-phase pulse. In the sweep fb starts 140 ps late,
* just short of the 150 ps margin that the detector must keep silent, and its
* period is 20 ps longer than ref's, so the up pulse grows by 20 ps a cycle. The
* dn set does the same with ref late. Both stop after 30 cycles, past 900 ps of
* pulse, and phase_wide must then fall after its hold.
.options method=trap
.param period=4n step=20p edge=30p first=1n cycles=30 lead=0

vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.53n {vdd})
vpreset preset 0 0
xrtop vdd vmid 0 rppd w=1e-6 l=40.1e-6
xrbot vmid 0 0 rppd w=1e-6 l=36.9e-6

* ---- up set: fb lags more every cycle ----
vref_up ref_up_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period} {cycles})
rref_up ref_up_src ref_up 100
vfb_up fb_up_src 0 pulse(0 {vdd} {first+lead} {edge} {edge} {period/2-edge} {period+step} {cycles})
rfb_up fb_up_src fb_up 100
xdet_up ref_up fb_up en up_up upb_up dn_up dnb_up vdd 0 pfd
xrbias_up vdd ibias_up 0 rppd w=1e-6 l=115.8e-6
xpump_up up_up upb_up dn_up dnb_up vdd preset vmid vctrl_up ibias_up vdd 0 cp
vhold_up vctrl_up 0 0.575
xwide_up upb_up dnb_up wide_up vdd 0 phase_wide
xlogic_up wide_up 0 cparasitic C=3f

* ---- dn set: ref lags more every cycle ----
vref_dn ref_dn_src 0 pulse(0 {vdd} {first+lead} {edge} {edge} {period/2-edge} {period+step} {cycles})
rref_dn ref_dn_src ref_dn 100
vfb_dn fb_dn_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period} {cycles})
rfb_dn fb_dn_src fb_dn 100
xdet_dn ref_dn fb_dn en up_dn upb_dn dn_dn dnb_dn vdd 0 pfd
xrbias_dn vdd ibias_dn 0 rppd w=1e-6 l=115.8e-6
xpump_dn up_dn upb_dn dn_dn dnb_dn vdd preset vmid vctrl_dn ibias_dn vdd 0 cp
vhold_dn vctrl_dn 0 0.575
xwide_dn upb_dn dnb_dn wide_dn vdd 0 phase_wide
xlogic_dn wide_dn 0 cparasitic C=3f

.control
* ---- in phase ----
tran 5p 6n
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran phase_width_up trig v(up_up) val=$vhs rise=1 targ v(up_up) val=$vhs fall=1
meas tran phase_width_dn trig v(dn_dn) val=$vhs rise=1 targ v(dn_dn) val=$vhs fall=1
let inphase_up_ps = 1e12*phase_width_up
let inphase_dn_ps = 1e12*phase_width_dn
print inphase_up_ps inphase_dn_ps

* ---- sweep ----
alterparam lead=140p
reset
tran 5p 170n

* per set: the pulse during which phase_wide first rises, the one before, and the
* release after the last pulse
meas tran rise_up when v(wide_up)=$vhs rise=1
let index = floor((rise_up - 1n)/4n) + 1
let before = index - 1
set index_s = "$&index"
set before_s = "$&before"
meas tran fire_width_up trig v(up_up) val=$vhs rise=$index_s targ v(up_up) val=$vhs fall=$index_s
meas tran silent_width_up trig v(up_up) val=$vhs rise=$before_s targ v(up_up) val=$vhs fall=$before_s
meas tran last_up when v(up_up)=$vhs fall=30
meas tran release_up when v(wide_up)=$vhs fall=LAST
let fire_up_ps = 1e12*fire_width_up
let silent_up_ps = 1e12*silent_width_up
let hold_up_ns = 1e9*(release_up - last_up)
print fire_up_ps silent_up_ps hold_up_ns

meas tran rise_dn when v(wide_dn)=$vhs rise=1
let index = floor((rise_dn - 1n)/4n) + 1
let before = index - 1
set index_s = "$&index"
set before_s = "$&before"
meas tran fire_width_dn trig v(dn_dn) val=$vhs rise=$index_s targ v(dn_dn) val=$vhs fall=$index_s
meas tran silent_width_dn trig v(dn_dn) val=$vhs rise=$before_s targ v(dn_dn) val=$vhs fall=$before_s
meas tran last_dn when v(dn_dn)=$vhs fall=30
meas tran release_dn when v(wide_dn)=$vhs fall=LAST
let fire_dn_ps = 1e12*fire_width_dn
let silent_dn_ps = 1e12*silent_width_dn
let hold_dn_ns = 1e9*(release_dn - last_dn)
print fire_dn_ps silent_dn_ps hold_dn_ns

* worst of the two sides
let fire_ps = max(fire_up_ps, fire_dn_ps)
let silent_ps = min(silent_up_ps, silent_dn_ps)
let inphase_ps = max(tran1.inphase_up_ps, tran1.inphase_dn_ps)
let margin_ps = silent_ps - inphase_ps
let hold_ns = min(hold_up_ns, hold_dn_ns)
print fire_ps silent_ps inphase_ps margin_ps hold_ns
.endc
.end
