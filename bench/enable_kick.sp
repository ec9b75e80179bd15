PATIQ enable_kick: vctrl's move when pump_en rises with ref and fb in phase
* ---------------------------------------------------------------------------
* enable_kick.sp: pump enable testbench on the loaded filter
* ---------------------------------------------------------------------------
* Three detector and pump sets hold vctrl low, mid and high in the window,
* with preset low. pump_en rises at 39 ns, falls at 79 ns for a hold and rises
* again at 119 ns, each time half a reference cycle after a ref edge. A move is
* the mean of vctrl over the second whole cycle after the rise less its mean
* over the cycle before. A fourth set leaves preset as the cold start does,
* falling as pump_en first rises.
.options method=trap
.param period=4n edge=30p first=1n
.param rise1=39n fall1=79n rise2=119n
.param vlow=0.40 vmidset=0.575 vhigh=0.75

* supplies and references
vsupply vdd 0 {vdd}
xrtop vdd vmid 0 rppd w=1e-6 l=40.1e-6
xrbot vmid 0 0 rppd w=1e-6 l=36.9e-6
vpreset preset 0 0

* pump_en from the logic through 1 kohm, 50 ps edges
ven en_src 0 pwl(0 0 {rise1} 0 {rise1+50p} {vdd} {fall1} {vdd} {fall1+50p} 0 {rise2} 0 {rise2+50p} {vdd})
ren en_src en 1k

* ---- low set ----
vref_lo ref_lo_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rref_lo ref_lo_src ref_lo 100
vfb_lo fb_lo_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rfb_lo fb_lo_src fb_lo 100
xdet_lo ref_lo fb_lo en up_lo upb_lo dn_lo dnb_lo vdd 0 pfd
xrbias_lo vdd ibias_lo 0 rppd w=1e-6 l=115.8e-6
xpump_lo up_lo upb_lo dn_lo dnb_lo en preset vmid vctrl_lo ibias_lo vdd 0 cp
xwide_lo upb_lo dnb_lo wide_lo vdd 0 phase_wide
cwide_lo wide_lo 0 5f
xfilter_lo vctrl_lo 0 lf
xvar_r_lo vctrl_lo vvar_lo 0 rppd w=2e-6 l=2.2e-6
xvar_c_lo vvar_lo 0 cap_cmim w=25.8e-6 l=25.8e-6
xw_lo vctrl_lo 0 cparasitic C=15f

* ---- mid set ----
vref_mid ref_mid_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rref_mid ref_mid_src ref_mid 100
vfb_mid fb_mid_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rfb_mid fb_mid_src fb_mid 100
xdet_mid ref_mid fb_mid en up_mid upb_mid dn_mid dnb_mid vdd 0 pfd
xrbias_mid vdd ibias_mid 0 rppd w=1e-6 l=115.8e-6
xpump_mid up_mid upb_mid dn_mid dnb_mid en preset vmid vctrl_mid ibias_mid vdd 0 cp
xwide_mid upb_mid dnb_mid wide_mid vdd 0 phase_wide
cwide_mid wide_mid 0 5f
xfilter_mid vctrl_mid 0 lf
xvar_r_mid vctrl_mid vvar_mid 0 rppd w=2e-6 l=2.2e-6
xvar_c_mid vvar_mid 0 cap_cmim w=25.8e-6 l=25.8e-6
xw_mid vctrl_mid 0 cparasitic C=15f

* ---- high set ----
vref_hi ref_hi_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rref_hi ref_hi_src ref_hi 100
vfb_hi fb_hi_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rfb_hi fb_hi_src fb_hi 100
xdet_hi ref_hi fb_hi en up_hi upb_hi dn_hi dnb_hi vdd 0 pfd
xrbias_hi vdd ibias_hi 0 rppd w=1e-6 l=115.8e-6
xpump_hi up_hi upb_hi dn_hi dnb_hi en preset vmid vctrl_hi ibias_hi vdd 0 cp
xwide_hi upb_hi dnb_hi wide_hi vdd 0 phase_wide
cwide_hi wide_hi 0 5f
xfilter_hi vctrl_hi 0 lf
xvar_r_hi vctrl_hi vvar_hi 0 rppd w=2e-6 l=2.2e-6
xvar_c_hi vvar_hi 0 cap_cmim w=25.8e-6 l=25.8e-6
xw_hi vctrl_hi 0 cparasitic C=15f

* ---- preset release ----
vpreset_rel preset_rel_src 0 pwl(0 {vdd} {rise1} {vdd} {rise1+50p} 0)
rpreset_rel preset_rel_src preset_rel 1k
vref_rel ref_rel_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rref_rel ref_rel_src ref_rel 100
vfb_rel fb_rel_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rfb_rel fb_rel_src fb_rel 100
xdet_rel ref_rel fb_rel en up_rel upb_rel dn_rel dnb_rel vdd 0 pfd
xrbias_rel vdd ibias_rel 0 rppd w=1e-6 l=115.8e-6
xpump_rel up_rel upb_rel dn_rel dnb_rel en preset_rel vmid vctrl_rel ibias_rel vdd 0 cp
xwide_rel upb_rel dnb_rel wide_rel vdd 0 phase_wide
cwide_rel wide_rel 0 5f
xfilter_rel vctrl_rel 0 lf
xvar_r_rel vctrl_rel vvar_rel 0 rppd w=2e-6 l=2.2e-6
xvar_c_rel vvar_rel 0 cap_cmim w=25.8e-6 l=25.8e-6
xw_rel vctrl_rel 0 cparasitic C=15f

.ic v(vctrl_lo)={vlow} v(xfilter_lo.vzero)={vlow} v(vvar_lo)={vlow}
.ic v(vctrl_mid)={vmidset} v(xfilter_mid.vzero)={vmidset} v(vvar_mid)={vmidset}
.ic v(vctrl_hi)={vhigh} v(xfilter_hi.vzero)={vhigh} v(vvar_hi)={vhigh}

.tran 2p 131n 0 5p

.control
run

* whole-cycle means around each rise, and the droop over the hold
set worst = 0
foreach tag lo mid hi
  meas tran before1_$tag avg v(vctrl_$tag) from=35n to=39n
  meas tran after1_$tag avg v(vctrl_$tag) from=43n to=47n
  meas tran held_$tag avg v(vctrl_$tag) from=75n to=79n
  meas tran before2_$tag avg v(vctrl_$tag) from=115n to=119n
  meas tran after2_$tag avg v(vctrl_$tag) from=123n to=127n
  let enable_mv_$tag = 1000*(after1_$tag - before1_$tag)
  let return_mv_$tag = 1000*(after2_$tag - before2_$tag)
  let hold_mv_$tag = 1000*(before2_$tag - held_$tag)
  print enable_mv_$tag
  print return_mv_$tag
  print hold_mv_$tag
  let size = max(abs(enable_mv_$tag), abs(return_mv_$tag))
  if size > $worst
    set worst = "$&size"
  end
end
let kick_mv = $worst
print kick_mv

* the cold start's release, reported beside the row
meas tran before_rel avg v(vctrl_rel) from=35n to=39n
meas tran after_rel avg v(vctrl_rel) from=43n to=47n
let release_mv = 1000*(after_rel - before_rel)
print release_mv
.endc
.end
