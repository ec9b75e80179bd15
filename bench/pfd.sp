* pfd: reset pulse, zero-charge offset against a real TSPC feedback edge, lead/lag pulses, power
* ----------------------------------------------------------------------------
* pfd.sp: phase-detector bench with pumps and a TSPC feedback
* ----------------------------------------------------------------------------
.param period=4n edge=30p tb=0 vc=0.575

vsupply vdd 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
ven en 0 pwl(0 0 2.5n 0 2.53n {vdd})
vpreset preset 0 0
xrtop vdd vmid 0 rppd w=1e-6 l=40.1e-6
xrbot vmid 0 0 rppd w=1e-6 l=36.9e-6

* ---- part 1 ----
vref0 ref0_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref0 ref0_src ref0 100
vfb0 fb0_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rfb0 fb0_src fb0 100
xdet0 ref0 fb0 en up0 upb0 dn0 dnb0 vdd_pfd 0 pfd
xrbias0 vdd ibias0 0 rppd w=1e-6 l=115.8e-6
xpump0 up0 upb0 dn0 dnb0 vdd preset vmid vctrl0 ibias0 vdd 0 cp
xwide0 upb0 dnb0 wide0 vdd 0 phase_wide
cwide0 wide0 0 5f
vhold0 vctrl0 0 0.575
vref1 ref1_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref1 ref1_src ref1 100
vfb1 fb1_src 0 pulse(0 {vdd} 1.2n {edge} {edge} {period/2-edge} {period})
rfb1 fb1_src fb1 100
xdet1 ref1 fb1 en up1 upb1 dn1 dnb1 vdd 0 pfd
xrbias1 vdd ibias1 0 rppd w=1e-6 l=115.8e-6
xpump1 up1 upb1 dn1 dnb1 vdd preset vmid vctrl1 ibias1 vdd 0 cp
xwide1 upb1 dnb1 wide1 vdd 0 phase_wide
cwide1 wide1 0 5f
vhold1 vctrl1 0 0.575
vref2 ref2_src 0 pulse(0 {vdd} 1.2n {edge} {edge} {period/2-edge} {period})
rref2 ref2_src ref2 100
vfb2 fb2_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rfb2 fb2_src fb2 100
xdet2 ref2 fb2 en up2 upb2 dn2 dnb2 vdd 0 pfd
xrbias2 vdd ibias2 0 rppd w=1e-6 l=115.8e-6
xpump2 up2 upb2 dn2 dnb2 vdd preset vmid vctrl2 ibias2 vdd 0 cp
xwide2 upb2 dnb2 wide2 vdd 0 phase_wide
cwide2 wide2 0 5f
vhold2 vctrl2 0 0.575

* ---- part 2: fb from a TSPC stage, ref at -20, 0 and +20 ps ----
* tb: ref delay chosen by the first run so that the middle detector sits at zero offset
vclk0 clk0_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk0 clk0_src clk0 100
xtspc0 clk0 zfb0 zfbb0 vdd 0 tspc_div2
czw0 zfb0 0 5f
vzref0 zref0_src 0 pulse(0 {vdd} {tb+-20e-12} {edge} {edge} {period/2-edge} {period})
rzref0 zref0_src zref0 100
czr0 zref0 0 5f
xz0 zref0 zfb0 en zup0 zupb0 zdn0 zdnb0 vdd 0 pfd
xzbias0 vdd zibias0 0 rppd w=1e-6 l=115.8e-6
xzpump0 zup0 zupb0 zdn0 zdnb0 vdd preset vmid zvctrl0 zibias0 vdd 0 cp
xzwide0 zupb0 zdnb0 zwide0 vdd 0 phase_wide
czwide0 zwide0 0 5f
vzhold0 zvctrl0 0 {vc}
vclk1 clk1_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk1 clk1_src clk1 100
xtspc1 clk1 zfb1 zfbb1 vdd 0 tspc_div2
czw1 zfb1 0 5f
vzref1 zref1_src 0 pulse(0 {vdd} {tb+0e-12} {edge} {edge} {period/2-edge} {period})
rzref1 zref1_src zref1 100
czr1 zref1 0 5f
xz1 zref1 zfb1 en zup1 zupb1 zdn1 zdnb1 vdd 0 pfd
xzbias1 vdd zibias1 0 rppd w=1e-6 l=115.8e-6
xzpump1 zup1 zupb1 zdn1 zdnb1 vdd preset vmid zvctrl1 zibias1 vdd 0 cp
xzwide1 zupb1 zdnb1 zwide1 vdd 0 phase_wide
czwide1 zwide1 0 5f
vzhold1 zvctrl1 0 {vc}
vclk2 clk2_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk2 clk2_src clk2 100
xtspc2 clk2 zfb2 zfbb2 vdd 0 tspc_div2
czw2 zfb2 0 5f
vzref2 zref2_src 0 pulse(0 {vdd} {tb+20e-12} {edge} {edge} {period/2-edge} {period})
rzref2 zref2_src zref2 100
czr2 zref2 0 5f
xz2 zref2 zfb2 en zup2 zupb2 zdn2 zdnb2 vdd 0 pfd
xzbias2 vdd zibias2 0 rppd w=1e-6 l=115.8e-6
xzpump2 zup2 zupb2 zdn2 zdnb2 vdd preset vmid zvctrl2 zibias2 vdd 0 cp
xzwide2 zupb2 zdnb2 zwide2 vdd 0 phase_wide
czwide2 zwide2 0 5f
vzhold2 zvctrl2 0 {vc}

* rshunt gives the floating TSPC nodes a DC path; without it the operating
* point fails at ss and -40 C
.options rshunt=1e9 method=trap
.control
* first run: where fb_buf's edge falls (ref at tb = 0)
tran 2p 10n
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran fbe when v(xz1.fb_buf)=$vhs rise=2
meas tran rfe when v(xz1.ref_buf)=$vhs rise=1 td=6n
* the middle ref edge at 8 ns (tb = 0) is moved onto fb_buf's edge, modulo the period
let fbc = fbe - floor(fbe/4n)*4n
let rfc = rfe - floor(rfe/4n)*4n
let tbnew = fbc - rfc
let tbnew = tbnew - 4n*floor(tbnew/4n + 0.5)
let tbnew = tbnew + 4n
set tbs = "$&tbnew"
echo tb_s = $tbs

* ---- part 1 figures from this run ----
meas tran ttfall when v(xdet0.rb)=$vhs fall=1 td=8.5n
meas tran ttrise when v(xdet0.rb)=$vhs rise=1 td=8.5n
let reset_ps = (ttrise - ttfall)*1e12
print reset_ps
meas tran w_min_up trig v(up0) val=$vhs rise=1 td=8.5n targ v(up0) val=$vhs fall=1 td=8.5n
let min_up_ps = w_min_up*1e12
print min_up_ps
meas tran w_min_dn trig v(dn0) val=$vhs rise=1 td=8.5n targ v(dn0) val=$vhs fall=1 td=8.5n
let min_dn_ps = w_min_dn*1e12
print min_dn_ps
meas tran w_lead_up trig v(up1) val=$vhs rise=1 td=8.5n targ v(up1) val=$vhs fall=1 td=8.5n
let lead_up_ps = w_lead_up*1e12
print lead_up_ps
meas tran w_lead_dn trig v(dn1) val=$vhs rise=1 td=8.5n targ v(dn1) val=$vhs fall=1 td=8.5n
let lead_dn_ps = w_lead_dn*1e12
print lead_dn_ps
meas tran w_lag_up trig v(up2) val=$vhs rise=1 td=8.5n targ v(up2) val=$vhs fall=1 td=8.5n
let lag_up_ps = w_lag_up*1e12
print lag_up_ps
meas tran w_lag_dn trig v(dn2) val=$vhs rise=1 td=8.5n targ v(dn2) val=$vhs fall=1 td=8.5n
let lag_dn_ps = w_lag_dn*1e12
print lag_dn_ps
* balance of the detector's own outputs in phase: mean of up minus dn over two cycles, in ps of full swing
let updn = v(up0)-v(dn0)
meas tran updn_avg avg updn from=5n to=9n
let updn_balance_ps = updn_avg*4n/v(vdd)[0]*1e12
print updn_balance_ps
meas tran supply_pfd avg i(vsupply_pfd) from=5n to=9n
let pfd_power_mw = -supply_pfd*v(vdd)[0]*1e3
print pfd_power_mw
* en released at 2.5 ns with both inputs high: no pulse may follow before the next edges at 5 ns
meas tran glitch_up max v(up0) from=0 to=4.9n
meas tran glitch_dn max v(dn0) from=0 to=4.9n
let en_glitch_mv = 1000*max(glitch_up, glitch_dn)
print en_glitch_mv

* ---- part 2: centred run at vctrl 0.575 V ----
alterparam tb = $tbs
reset
tran 1p 17n

meas tran qa0 integ i(vzhold0) from=9n to=13n
meas tran qb0 integ i(vzhold0) from=13n to=17n
meas tran ef0 when v(xz0.fb_buf)=$vhs rise=1 td=11n
let tw = ef0 - 2n
set tws = "$&tw"
meas tran er0 when v(xz0.ref_buf)=$vhs rise=1 td=$tws
meas tran ir0 when v(zref0)=$vhs rise=1 td=$tws
meas tran if0 when v(zfb0)=$vhs rise=1 td=$tws

meas tran qa1 integ i(vzhold1) from=9n to=13n
meas tran qb1 integ i(vzhold1) from=13n to=17n
meas tran ef1 when v(xz1.fb_buf)=$vhs rise=1 td=11n
let tw = ef1 - 2n
set tws = "$&tw"
meas tran er1 when v(xz1.ref_buf)=$vhs rise=1 td=$tws
meas tran ir1 when v(zref1)=$vhs rise=1 td=$tws
meas tran if1 when v(zfb1)=$vhs rise=1 td=$tws

meas tran qa2 integ i(vzhold2) from=9n to=13n
meas tran qb2 integ i(vzhold2) from=13n to=17n
meas tran ef2 when v(xz2.fb_buf)=$vhs rise=1 td=11n
let tw = ef2 - 2n
set tws = "$&tw"
meas tran er2 when v(xz2.ref_buf)=$vhs rise=1 td=$tws
meas tran ir2 when v(zref2)=$vhs rise=1 td=$tws
meas tran if2 when v(zfb2)=$vhs rise=1 td=$tws

* charge a cycle over the third and fourth reference cycles, 9 to 17 ns
let q = vector(3)
let off = vector(3)
let ino = vector(3)
let q[0] = 1e15*(qa0+qb0)/2
let off[0] = 1e12*(ef0-er0)
let ino[0] = 1e12*(if0-ir0)
let offset_0_ps = off[0]
let q_0_fc = q[0]
let cycle_change_0_fc = 1e15*(qb0-qa0)
print offset_0_ps
print q_0_fc
print cycle_change_0_fc
let q[1] = 1e15*(qa1+qb1)/2
let off[1] = 1e12*(ef1-er1)
let ino[1] = 1e12*(if1-ir1)
let offset_1_ps = off[1]
let q_1_fc = q[1]
let cycle_change_1_fc = 1e15*(qb1-qa1)
print offset_1_ps
print q_1_fc
print cycle_change_1_fc
let q[2] = 1e15*(qa2+qb2)/2
let off[2] = 1e12*(ef2-er2)
let ino[2] = 1e12*(if2-ir2)
let offset_2_ps = off[2]
let q_2_fc = q[2]
let cycle_change_2_fc = 1e15*(qb2-qa2)
print offset_2_ps
print q_2_fc
print cycle_change_2_fc

* least-squares line through the three points, against the buffered and the input offsets
let qm = mean(q)
let om = mean(off)
let im = mean(ino)
let slope_fc_ps = mean((off-om)*(q-qm))/mean((off-om)*(off-om))
let slope_in = mean((ino-im)*(q-qm))/mean((ino-im)*(ino-im))
let zero_offset_ps = om - qm/slope_fc_ps
let input_zero_offset_ps = im - qm/slope_in
let fit_residual_fc = vecmax(abs(q - qm - slope_fc_ps*(off-om)))
print slope_fc_ps
print fit_residual_fc
print zero_offset_ps
print input_zero_offset_ps
.endc
.end
