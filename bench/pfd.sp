* pfd: reset pulse, zero-charge offset against a real TSPC feedback edge, lead/lag pulses, power
* ----------------------------------------------------------------------------
* pfd.sp: phase-detector bench (written by a script; edit the script's output only with care)
* Part 1: three detectors with pumps, ref and fb from pulse sources (30 ps edges, 100 ohm), in phase,
*   ref 200 ps ahead and ref 200 ps behind; en low until 2.5 ns, released with both inputs high.
* Part 2: nine detectors with pumps, ref from a pulse source (30 ps edges, 100 ohm), fb from a real
*   tspc_div2 stage clocked at 500 MHz through 100 ohm; ref steps by 10 ps from 40 ps ahead of fb to
*   40 ps behind, measured between ref_buf and fb_buf. vctrl is held at 0.575, 0.40 and 0.75 V.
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
vhold0 vctrl0 0 0.575
vref1 ref1_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref1 ref1_src ref1 100
vfb1 fb1_src 0 pulse(0 {vdd} 1.2n {edge} {edge} {period/2-edge} {period})
rfb1 fb1_src fb1 100
xdet1 ref1 fb1 en up1 upb1 dn1 dnb1 vdd 0 pfd
xrbias1 vdd ibias1 0 rppd w=1e-6 l=115.8e-6
xpump1 up1 upb1 dn1 dnb1 vdd preset vmid vctrl1 ibias1 vdd 0 cp
vhold1 vctrl1 0 0.575
vref2 ref2_src 0 pulse(0 {vdd} 1.2n {edge} {edge} {period/2-edge} {period})
rref2 ref2_src ref2 100
vfb2 fb2_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rfb2 fb2_src fb2 100
xdet2 ref2 fb2 en up2 upb2 dn2 dnb2 vdd 0 pfd
xrbias2 vdd ibias2 0 rppd w=1e-6 l=115.8e-6
xpump2 up2 upb2 dn2 dnb2 vdd preset vmid vctrl2 ibias2 vdd 0 cp
vhold2 vctrl2 0 0.575

* ---- part 2: fb from a TSPC stage, ref offset in 10 ps steps ----
* tb: ref delay chosen by the first run so that the middle detector sits at zero offset
vclk0 clk0_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk0 clk0_src clk0 100
xtspc0 clk0 zfb0 zfbb0 vdd 0 tspc_div2
czw0 zfb0 0 5f
vzref0 zref0_src 0 pulse(0 {vdd} {tb+-4e-11} {edge} {edge} {period/2-edge} {period})
rzref0 zref0_src zref0 100
czr0 zref0 0 5f
xz0 zref0 zfb0 en zup0 zupb0 zdn0 zdnb0 vdd 0 pfd
xzbias0 vdd zibias0 0 rppd w=1e-6 l=115.8e-6
xzpump0 zup0 zupb0 zdn0 zdnb0 vdd preset vmid zvctrl0 zibias0 vdd 0 cp
vzhold0 zvctrl0 0 {vc}
vclk1 clk1_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk1 clk1_src clk1 100
xtspc1 clk1 zfb1 zfbb1 vdd 0 tspc_div2
czw1 zfb1 0 5f
vzref1 zref1_src 0 pulse(0 {vdd} {tb+-3e-11} {edge} {edge} {period/2-edge} {period})
rzref1 zref1_src zref1 100
czr1 zref1 0 5f
xz1 zref1 zfb1 en zup1 zupb1 zdn1 zdnb1 vdd 0 pfd
xzbias1 vdd zibias1 0 rppd w=1e-6 l=115.8e-6
xzpump1 zup1 zupb1 zdn1 zdnb1 vdd preset vmid zvctrl1 zibias1 vdd 0 cp
vzhold1 zvctrl1 0 {vc}
vclk2 clk2_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk2 clk2_src clk2 100
xtspc2 clk2 zfb2 zfbb2 vdd 0 tspc_div2
czw2 zfb2 0 5f
vzref2 zref2_src 0 pulse(0 {vdd} {tb+-2e-11} {edge} {edge} {period/2-edge} {period})
rzref2 zref2_src zref2 100
czr2 zref2 0 5f
xz2 zref2 zfb2 en zup2 zupb2 zdn2 zdnb2 vdd 0 pfd
xzbias2 vdd zibias2 0 rppd w=1e-6 l=115.8e-6
xzpump2 zup2 zupb2 zdn2 zdnb2 vdd preset vmid zvctrl2 zibias2 vdd 0 cp
vzhold2 zvctrl2 0 {vc}
vclk3 clk3_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk3 clk3_src clk3 100
xtspc3 clk3 zfb3 zfbb3 vdd 0 tspc_div2
czw3 zfb3 0 5f
vzref3 zref3_src 0 pulse(0 {vdd} {tb+-1e-11} {edge} {edge} {period/2-edge} {period})
rzref3 zref3_src zref3 100
czr3 zref3 0 5f
xz3 zref3 zfb3 en zup3 zupb3 zdn3 zdnb3 vdd 0 pfd
xzbias3 vdd zibias3 0 rppd w=1e-6 l=115.8e-6
xzpump3 zup3 zupb3 zdn3 zdnb3 vdd preset vmid zvctrl3 zibias3 vdd 0 cp
vzhold3 zvctrl3 0 {vc}
vclk4 clk4_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk4 clk4_src clk4 100
xtspc4 clk4 zfb4 zfbb4 vdd 0 tspc_div2
czw4 zfb4 0 5f
vzref4 zref4_src 0 pulse(0 {vdd} {tb+0e+00} {edge} {edge} {period/2-edge} {period})
rzref4 zref4_src zref4 100
czr4 zref4 0 5f
xz4 zref4 zfb4 en zup4 zupb4 zdn4 zdnb4 vdd 0 pfd
xzbias4 vdd zibias4 0 rppd w=1e-6 l=115.8e-6
xzpump4 zup4 zupb4 zdn4 zdnb4 vdd preset vmid zvctrl4 zibias4 vdd 0 cp
vzhold4 zvctrl4 0 {vc}
vclk5 clk5_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk5 clk5_src clk5 100
xtspc5 clk5 zfb5 zfbb5 vdd 0 tspc_div2
czw5 zfb5 0 5f
vzref5 zref5_src 0 pulse(0 {vdd} {tb+1e-11} {edge} {edge} {period/2-edge} {period})
rzref5 zref5_src zref5 100
czr5 zref5 0 5f
xz5 zref5 zfb5 en zup5 zupb5 zdn5 zdnb5 vdd 0 pfd
xzbias5 vdd zibias5 0 rppd w=1e-6 l=115.8e-6
xzpump5 zup5 zupb5 zdn5 zdnb5 vdd preset vmid zvctrl5 zibias5 vdd 0 cp
vzhold5 zvctrl5 0 {vc}
vclk6 clk6_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk6 clk6_src clk6 100
xtspc6 clk6 zfb6 zfbb6 vdd 0 tspc_div2
czw6 zfb6 0 5f
vzref6 zref6_src 0 pulse(0 {vdd} {tb+2e-11} {edge} {edge} {period/2-edge} {period})
rzref6 zref6_src zref6 100
czr6 zref6 0 5f
xz6 zref6 zfb6 en zup6 zupb6 zdn6 zdnb6 vdd 0 pfd
xzbias6 vdd zibias6 0 rppd w=1e-6 l=115.8e-6
xzpump6 zup6 zupb6 zdn6 zdnb6 vdd preset vmid zvctrl6 zibias6 vdd 0 cp
vzhold6 zvctrl6 0 {vc}
vclk7 clk7_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk7 clk7_src clk7 100
xtspc7 clk7 zfb7 zfbb7 vdd 0 tspc_div2
czw7 zfb7 0 5f
vzref7 zref7_src 0 pulse(0 {vdd} {tb+3e-11} {edge} {edge} {period/2-edge} {period})
rzref7 zref7_src zref7 100
czr7 zref7 0 5f
xz7 zref7 zfb7 en zup7 zupb7 zdn7 zdnb7 vdd 0 pfd
xzbias7 vdd zibias7 0 rppd w=1e-6 l=115.8e-6
xzpump7 zup7 zupb7 zdn7 zdnb7 vdd preset vmid zvctrl7 zibias7 vdd 0 cp
vzhold7 zvctrl7 0 {vc}
vclk8 clk8_src 0 pulse(0 {vdd} 0.5n 25p 25p {1n-25p} 2n)
rclk8 clk8_src clk8 100
xtspc8 clk8 zfb8 zfbb8 vdd 0 tspc_div2
czw8 zfb8 0 5f
vzref8 zref8_src 0 pulse(0 {vdd} {tb+4e-11} {edge} {edge} {period/2-edge} {period})
rzref8 zref8_src zref8 100
czr8 zref8 0 5f
xz8 zref8 zfb8 en zup8 zupb8 zdn8 zdnb8 vdd 0 pfd
xzbias8 vdd zibias8 0 rppd w=1e-6 l=115.8e-6
xzpump8 zup8 zupb8 zdn8 zdnb8 vdd preset vmid zvctrl8 zibias8 vdd 0 cp
vzhold8 zvctrl8 0 {vc}

.options method=trap
.control
* first run: where fb_buf's edge falls (ref at tb = 0)
tran 1p 10n
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran fbe when v(xz4.fb_buf)=$vhs rise=2
meas tran rfe when v(xz4.ref_buf)=$vhs rise=1 td=6n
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

* ---- part 2: centred runs at each vctrl ----
alterparam tb = $tbs
alterparam vc = 0.575
reset
tran 1p 17n
* charge into vctrl over whole cycles, 9 to 17 ns (third and fourth reference cycles)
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
meas tran qa3 integ i(vzhold3) from=9n to=13n
meas tran qb3 integ i(vzhold3) from=13n to=17n
meas tran ef3 when v(xz3.fb_buf)=$vhs rise=1 td=11n
let tw = ef3 - 2n
set tws = "$&tw"
meas tran er3 when v(xz3.ref_buf)=$vhs rise=1 td=$tws
meas tran ir3 when v(zref3)=$vhs rise=1 td=$tws
meas tran if3 when v(zfb3)=$vhs rise=1 td=$tws
meas tran qa4 integ i(vzhold4) from=9n to=13n
meas tran qb4 integ i(vzhold4) from=13n to=17n
meas tran ef4 when v(xz4.fb_buf)=$vhs rise=1 td=11n
let tw = ef4 - 2n
set tws = "$&tw"
meas tran er4 when v(xz4.ref_buf)=$vhs rise=1 td=$tws
meas tran ir4 when v(zref4)=$vhs rise=1 td=$tws
meas tran if4 when v(zfb4)=$vhs rise=1 td=$tws
meas tran qa5 integ i(vzhold5) from=9n to=13n
meas tran qb5 integ i(vzhold5) from=13n to=17n
meas tran ef5 when v(xz5.fb_buf)=$vhs rise=1 td=11n
let tw = ef5 - 2n
set tws = "$&tw"
meas tran er5 when v(xz5.ref_buf)=$vhs rise=1 td=$tws
meas tran ir5 when v(zref5)=$vhs rise=1 td=$tws
meas tran if5 when v(zfb5)=$vhs rise=1 td=$tws
meas tran qa6 integ i(vzhold6) from=9n to=13n
meas tran qb6 integ i(vzhold6) from=13n to=17n
meas tran ef6 when v(xz6.fb_buf)=$vhs rise=1 td=11n
let tw = ef6 - 2n
set tws = "$&tw"
meas tran er6 when v(xz6.ref_buf)=$vhs rise=1 td=$tws
meas tran ir6 when v(zref6)=$vhs rise=1 td=$tws
meas tran if6 when v(zfb6)=$vhs rise=1 td=$tws
meas tran qa7 integ i(vzhold7) from=9n to=13n
meas tran qb7 integ i(vzhold7) from=13n to=17n
meas tran ef7 when v(xz7.fb_buf)=$vhs rise=1 td=11n
let tw = ef7 - 2n
set tws = "$&tw"
meas tran er7 when v(xz7.ref_buf)=$vhs rise=1 td=$tws
meas tran ir7 when v(zref7)=$vhs rise=1 td=$tws
meas tran if7 when v(zfb7)=$vhs rise=1 td=$tws
meas tran qa8 integ i(vzhold8) from=9n to=13n
meas tran qb8 integ i(vzhold8) from=13n to=17n
meas tran ef8 when v(xz8.fb_buf)=$vhs rise=1 td=11n
let tw = ef8 - 2n
set tws = "$&tw"
meas tran er8 when v(xz8.ref_buf)=$vhs rise=1 td=$tws
meas tran ir8 when v(zref8)=$vhs rise=1 td=$tws
meas tran if8 when v(zfb8)=$vhs rise=1 td=$tws
let q575 = 1e15*vector(9)
let off575 = vector(9)
let ino575 = vector(9)
let q575[0] = 1e15*(qa0+qb0)/2
let off575[0] = 1e12*(ef0-er0)
let ino575[0] = 1e12*(if0-ir0)
let q_575_0_fc = q575[0]
let offset_575_0_ps = off575[0]
let cycle_change_575_0_fc = 1e15*(qb0-qa0)
print offset_575_0_ps
print q_575_0_fc
print cycle_change_575_0_fc
let q575[1] = 1e15*(qa1+qb1)/2
let off575[1] = 1e12*(ef1-er1)
let ino575[1] = 1e12*(if1-ir1)
let q_575_1_fc = q575[1]
let offset_575_1_ps = off575[1]
let cycle_change_575_1_fc = 1e15*(qb1-qa1)
print offset_575_1_ps
print q_575_1_fc
print cycle_change_575_1_fc
let q575[2] = 1e15*(qa2+qb2)/2
let off575[2] = 1e12*(ef2-er2)
let ino575[2] = 1e12*(if2-ir2)
let q_575_2_fc = q575[2]
let offset_575_2_ps = off575[2]
let cycle_change_575_2_fc = 1e15*(qb2-qa2)
print offset_575_2_ps
print q_575_2_fc
print cycle_change_575_2_fc
let q575[3] = 1e15*(qa3+qb3)/2
let off575[3] = 1e12*(ef3-er3)
let ino575[3] = 1e12*(if3-ir3)
let q_575_3_fc = q575[3]
let offset_575_3_ps = off575[3]
let cycle_change_575_3_fc = 1e15*(qb3-qa3)
print offset_575_3_ps
print q_575_3_fc
print cycle_change_575_3_fc
let q575[4] = 1e15*(qa4+qb4)/2
let off575[4] = 1e12*(ef4-er4)
let ino575[4] = 1e12*(if4-ir4)
let q_575_4_fc = q575[4]
let offset_575_4_ps = off575[4]
let cycle_change_575_4_fc = 1e15*(qb4-qa4)
print offset_575_4_ps
print q_575_4_fc
print cycle_change_575_4_fc
let q575[5] = 1e15*(qa5+qb5)/2
let off575[5] = 1e12*(ef5-er5)
let ino575[5] = 1e12*(if5-ir5)
let q_575_5_fc = q575[5]
let offset_575_5_ps = off575[5]
let cycle_change_575_5_fc = 1e15*(qb5-qa5)
print offset_575_5_ps
print q_575_5_fc
print cycle_change_575_5_fc
let q575[6] = 1e15*(qa6+qb6)/2
let off575[6] = 1e12*(ef6-er6)
let ino575[6] = 1e12*(if6-ir6)
let q_575_6_fc = q575[6]
let offset_575_6_ps = off575[6]
let cycle_change_575_6_fc = 1e15*(qb6-qa6)
print offset_575_6_ps
print q_575_6_fc
print cycle_change_575_6_fc
let q575[7] = 1e15*(qa7+qb7)/2
let off575[7] = 1e12*(ef7-er7)
let ino575[7] = 1e12*(if7-ir7)
let q_575_7_fc = q575[7]
let offset_575_7_ps = off575[7]
let cycle_change_575_7_fc = 1e15*(qb7-qa7)
print offset_575_7_ps
print q_575_7_fc
print cycle_change_575_7_fc
let q575[8] = 1e15*(qa8+qb8)/2
let off575[8] = 1e12*(ef8-er8)
let ino575[8] = 1e12*(if8-ir8)
let q_575_8_fc = q575[8]
let offset_575_8_ps = off575[8]
let cycle_change_575_8_fc = 1e15*(qb8-qa8)
print offset_575_8_ps
print q_575_8_fc
print cycle_change_575_8_fc
* zero crossing of the charge against the buffered offset, and against the inputs' own offset
let zo = 1e6
let zi = 1e6
let k = 0
while k < 8
  let qx = q575[k]
  let qy = q575[k+1]
  if qx*qy <= 0
    if qx <> qy
      let f = qx/(qx-qy)
      let zo = off575[k] + f*(off575[k+1]-off575[k])
      let zi = ino575[k] + f*(ino575[k+1]-ino575[k])
    end
  end
  let k = k + 1
end
let zero_offset_575_ps = zo
let input_zero_offset_575_ps = zi
print zero_offset_575_ps
print input_zero_offset_575_ps
let slope_575_fc_ps = (q575[8]-q575[0])/(off575[8]-off575[0])
print slope_575_fc_ps
let zero_offset_ps = zero_offset_575_ps
print zero_offset_ps
alterparam vc = 0.4
reset
tran 1p 17n
* charge into vctrl over whole cycles, 9 to 17 ns (third and fourth reference cycles)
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
meas tran qa3 integ i(vzhold3) from=9n to=13n
meas tran qb3 integ i(vzhold3) from=13n to=17n
meas tran ef3 when v(xz3.fb_buf)=$vhs rise=1 td=11n
let tw = ef3 - 2n
set tws = "$&tw"
meas tran er3 when v(xz3.ref_buf)=$vhs rise=1 td=$tws
meas tran ir3 when v(zref3)=$vhs rise=1 td=$tws
meas tran if3 when v(zfb3)=$vhs rise=1 td=$tws
meas tran qa4 integ i(vzhold4) from=9n to=13n
meas tran qb4 integ i(vzhold4) from=13n to=17n
meas tran ef4 when v(xz4.fb_buf)=$vhs rise=1 td=11n
let tw = ef4 - 2n
set tws = "$&tw"
meas tran er4 when v(xz4.ref_buf)=$vhs rise=1 td=$tws
meas tran ir4 when v(zref4)=$vhs rise=1 td=$tws
meas tran if4 when v(zfb4)=$vhs rise=1 td=$tws
meas tran qa5 integ i(vzhold5) from=9n to=13n
meas tran qb5 integ i(vzhold5) from=13n to=17n
meas tran ef5 when v(xz5.fb_buf)=$vhs rise=1 td=11n
let tw = ef5 - 2n
set tws = "$&tw"
meas tran er5 when v(xz5.ref_buf)=$vhs rise=1 td=$tws
meas tran ir5 when v(zref5)=$vhs rise=1 td=$tws
meas tran if5 when v(zfb5)=$vhs rise=1 td=$tws
meas tran qa6 integ i(vzhold6) from=9n to=13n
meas tran qb6 integ i(vzhold6) from=13n to=17n
meas tran ef6 when v(xz6.fb_buf)=$vhs rise=1 td=11n
let tw = ef6 - 2n
set tws = "$&tw"
meas tran er6 when v(xz6.ref_buf)=$vhs rise=1 td=$tws
meas tran ir6 when v(zref6)=$vhs rise=1 td=$tws
meas tran if6 when v(zfb6)=$vhs rise=1 td=$tws
meas tran qa7 integ i(vzhold7) from=9n to=13n
meas tran qb7 integ i(vzhold7) from=13n to=17n
meas tran ef7 when v(xz7.fb_buf)=$vhs rise=1 td=11n
let tw = ef7 - 2n
set tws = "$&tw"
meas tran er7 when v(xz7.ref_buf)=$vhs rise=1 td=$tws
meas tran ir7 when v(zref7)=$vhs rise=1 td=$tws
meas tran if7 when v(zfb7)=$vhs rise=1 td=$tws
meas tran qa8 integ i(vzhold8) from=9n to=13n
meas tran qb8 integ i(vzhold8) from=13n to=17n
meas tran ef8 when v(xz8.fb_buf)=$vhs rise=1 td=11n
let tw = ef8 - 2n
set tws = "$&tw"
meas tran er8 when v(xz8.ref_buf)=$vhs rise=1 td=$tws
meas tran ir8 when v(zref8)=$vhs rise=1 td=$tws
meas tran if8 when v(zfb8)=$vhs rise=1 td=$tws
let q400 = 1e15*vector(9)
let off400 = vector(9)
let ino400 = vector(9)
let q400[0] = 1e15*(qa0+qb0)/2
let off400[0] = 1e12*(ef0-er0)
let ino400[0] = 1e12*(if0-ir0)
let q_400_0_fc = q400[0]
let offset_400_0_ps = off400[0]
let cycle_change_400_0_fc = 1e15*(qb0-qa0)
print offset_400_0_ps
print q_400_0_fc
print cycle_change_400_0_fc
let q400[1] = 1e15*(qa1+qb1)/2
let off400[1] = 1e12*(ef1-er1)
let ino400[1] = 1e12*(if1-ir1)
let q_400_1_fc = q400[1]
let offset_400_1_ps = off400[1]
let cycle_change_400_1_fc = 1e15*(qb1-qa1)
print offset_400_1_ps
print q_400_1_fc
print cycle_change_400_1_fc
let q400[2] = 1e15*(qa2+qb2)/2
let off400[2] = 1e12*(ef2-er2)
let ino400[2] = 1e12*(if2-ir2)
let q_400_2_fc = q400[2]
let offset_400_2_ps = off400[2]
let cycle_change_400_2_fc = 1e15*(qb2-qa2)
print offset_400_2_ps
print q_400_2_fc
print cycle_change_400_2_fc
let q400[3] = 1e15*(qa3+qb3)/2
let off400[3] = 1e12*(ef3-er3)
let ino400[3] = 1e12*(if3-ir3)
let q_400_3_fc = q400[3]
let offset_400_3_ps = off400[3]
let cycle_change_400_3_fc = 1e15*(qb3-qa3)
print offset_400_3_ps
print q_400_3_fc
print cycle_change_400_3_fc
let q400[4] = 1e15*(qa4+qb4)/2
let off400[4] = 1e12*(ef4-er4)
let ino400[4] = 1e12*(if4-ir4)
let q_400_4_fc = q400[4]
let offset_400_4_ps = off400[4]
let cycle_change_400_4_fc = 1e15*(qb4-qa4)
print offset_400_4_ps
print q_400_4_fc
print cycle_change_400_4_fc
let q400[5] = 1e15*(qa5+qb5)/2
let off400[5] = 1e12*(ef5-er5)
let ino400[5] = 1e12*(if5-ir5)
let q_400_5_fc = q400[5]
let offset_400_5_ps = off400[5]
let cycle_change_400_5_fc = 1e15*(qb5-qa5)
print offset_400_5_ps
print q_400_5_fc
print cycle_change_400_5_fc
let q400[6] = 1e15*(qa6+qb6)/2
let off400[6] = 1e12*(ef6-er6)
let ino400[6] = 1e12*(if6-ir6)
let q_400_6_fc = q400[6]
let offset_400_6_ps = off400[6]
let cycle_change_400_6_fc = 1e15*(qb6-qa6)
print offset_400_6_ps
print q_400_6_fc
print cycle_change_400_6_fc
let q400[7] = 1e15*(qa7+qb7)/2
let off400[7] = 1e12*(ef7-er7)
let ino400[7] = 1e12*(if7-ir7)
let q_400_7_fc = q400[7]
let offset_400_7_ps = off400[7]
let cycle_change_400_7_fc = 1e15*(qb7-qa7)
print offset_400_7_ps
print q_400_7_fc
print cycle_change_400_7_fc
let q400[8] = 1e15*(qa8+qb8)/2
let off400[8] = 1e12*(ef8-er8)
let ino400[8] = 1e12*(if8-ir8)
let q_400_8_fc = q400[8]
let offset_400_8_ps = off400[8]
let cycle_change_400_8_fc = 1e15*(qb8-qa8)
print offset_400_8_ps
print q_400_8_fc
print cycle_change_400_8_fc
* zero crossing of the charge against the buffered offset, and against the inputs' own offset
let zo = 1e6
let zi = 1e6
let k = 0
while k < 8
  let qx = q400[k]
  let qy = q400[k+1]
  if qx*qy <= 0
    if qx <> qy
      let f = qx/(qx-qy)
      let zo = off400[k] + f*(off400[k+1]-off400[k])
      let zi = ino400[k] + f*(ino400[k+1]-ino400[k])
    end
  end
  let k = k + 1
end
let zero_offset_400_ps = zo
let input_zero_offset_400_ps = zi
print zero_offset_400_ps
print input_zero_offset_400_ps
let slope_400_fc_ps = (q400[8]-q400[0])/(off400[8]-off400[0])
print slope_400_fc_ps
alterparam vc = 0.75
reset
tran 1p 17n
* charge into vctrl over whole cycles, 9 to 17 ns (third and fourth reference cycles)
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
meas tran qa3 integ i(vzhold3) from=9n to=13n
meas tran qb3 integ i(vzhold3) from=13n to=17n
meas tran ef3 when v(xz3.fb_buf)=$vhs rise=1 td=11n
let tw = ef3 - 2n
set tws = "$&tw"
meas tran er3 when v(xz3.ref_buf)=$vhs rise=1 td=$tws
meas tran ir3 when v(zref3)=$vhs rise=1 td=$tws
meas tran if3 when v(zfb3)=$vhs rise=1 td=$tws
meas tran qa4 integ i(vzhold4) from=9n to=13n
meas tran qb4 integ i(vzhold4) from=13n to=17n
meas tran ef4 when v(xz4.fb_buf)=$vhs rise=1 td=11n
let tw = ef4 - 2n
set tws = "$&tw"
meas tran er4 when v(xz4.ref_buf)=$vhs rise=1 td=$tws
meas tran ir4 when v(zref4)=$vhs rise=1 td=$tws
meas tran if4 when v(zfb4)=$vhs rise=1 td=$tws
meas tran qa5 integ i(vzhold5) from=9n to=13n
meas tran qb5 integ i(vzhold5) from=13n to=17n
meas tran ef5 when v(xz5.fb_buf)=$vhs rise=1 td=11n
let tw = ef5 - 2n
set tws = "$&tw"
meas tran er5 when v(xz5.ref_buf)=$vhs rise=1 td=$tws
meas tran ir5 when v(zref5)=$vhs rise=1 td=$tws
meas tran if5 when v(zfb5)=$vhs rise=1 td=$tws
meas tran qa6 integ i(vzhold6) from=9n to=13n
meas tran qb6 integ i(vzhold6) from=13n to=17n
meas tran ef6 when v(xz6.fb_buf)=$vhs rise=1 td=11n
let tw = ef6 - 2n
set tws = "$&tw"
meas tran er6 when v(xz6.ref_buf)=$vhs rise=1 td=$tws
meas tran ir6 when v(zref6)=$vhs rise=1 td=$tws
meas tran if6 when v(zfb6)=$vhs rise=1 td=$tws
meas tran qa7 integ i(vzhold7) from=9n to=13n
meas tran qb7 integ i(vzhold7) from=13n to=17n
meas tran ef7 when v(xz7.fb_buf)=$vhs rise=1 td=11n
let tw = ef7 - 2n
set tws = "$&tw"
meas tran er7 when v(xz7.ref_buf)=$vhs rise=1 td=$tws
meas tran ir7 when v(zref7)=$vhs rise=1 td=$tws
meas tran if7 when v(zfb7)=$vhs rise=1 td=$tws
meas tran qa8 integ i(vzhold8) from=9n to=13n
meas tran qb8 integ i(vzhold8) from=13n to=17n
meas tran ef8 when v(xz8.fb_buf)=$vhs rise=1 td=11n
let tw = ef8 - 2n
set tws = "$&tw"
meas tran er8 when v(xz8.ref_buf)=$vhs rise=1 td=$tws
meas tran ir8 when v(zref8)=$vhs rise=1 td=$tws
meas tran if8 when v(zfb8)=$vhs rise=1 td=$tws
let q750 = 1e15*vector(9)
let off750 = vector(9)
let ino750 = vector(9)
let q750[0] = 1e15*(qa0+qb0)/2
let off750[0] = 1e12*(ef0-er0)
let ino750[0] = 1e12*(if0-ir0)
let q_750_0_fc = q750[0]
let offset_750_0_ps = off750[0]
let cycle_change_750_0_fc = 1e15*(qb0-qa0)
print offset_750_0_ps
print q_750_0_fc
print cycle_change_750_0_fc
let q750[1] = 1e15*(qa1+qb1)/2
let off750[1] = 1e12*(ef1-er1)
let ino750[1] = 1e12*(if1-ir1)
let q_750_1_fc = q750[1]
let offset_750_1_ps = off750[1]
let cycle_change_750_1_fc = 1e15*(qb1-qa1)
print offset_750_1_ps
print q_750_1_fc
print cycle_change_750_1_fc
let q750[2] = 1e15*(qa2+qb2)/2
let off750[2] = 1e12*(ef2-er2)
let ino750[2] = 1e12*(if2-ir2)
let q_750_2_fc = q750[2]
let offset_750_2_ps = off750[2]
let cycle_change_750_2_fc = 1e15*(qb2-qa2)
print offset_750_2_ps
print q_750_2_fc
print cycle_change_750_2_fc
let q750[3] = 1e15*(qa3+qb3)/2
let off750[3] = 1e12*(ef3-er3)
let ino750[3] = 1e12*(if3-ir3)
let q_750_3_fc = q750[3]
let offset_750_3_ps = off750[3]
let cycle_change_750_3_fc = 1e15*(qb3-qa3)
print offset_750_3_ps
print q_750_3_fc
print cycle_change_750_3_fc
let q750[4] = 1e15*(qa4+qb4)/2
let off750[4] = 1e12*(ef4-er4)
let ino750[4] = 1e12*(if4-ir4)
let q_750_4_fc = q750[4]
let offset_750_4_ps = off750[4]
let cycle_change_750_4_fc = 1e15*(qb4-qa4)
print offset_750_4_ps
print q_750_4_fc
print cycle_change_750_4_fc
let q750[5] = 1e15*(qa5+qb5)/2
let off750[5] = 1e12*(ef5-er5)
let ino750[5] = 1e12*(if5-ir5)
let q_750_5_fc = q750[5]
let offset_750_5_ps = off750[5]
let cycle_change_750_5_fc = 1e15*(qb5-qa5)
print offset_750_5_ps
print q_750_5_fc
print cycle_change_750_5_fc
let q750[6] = 1e15*(qa6+qb6)/2
let off750[6] = 1e12*(ef6-er6)
let ino750[6] = 1e12*(if6-ir6)
let q_750_6_fc = q750[6]
let offset_750_6_ps = off750[6]
let cycle_change_750_6_fc = 1e15*(qb6-qa6)
print offset_750_6_ps
print q_750_6_fc
print cycle_change_750_6_fc
let q750[7] = 1e15*(qa7+qb7)/2
let off750[7] = 1e12*(ef7-er7)
let ino750[7] = 1e12*(if7-ir7)
let q_750_7_fc = q750[7]
let offset_750_7_ps = off750[7]
let cycle_change_750_7_fc = 1e15*(qb7-qa7)
print offset_750_7_ps
print q_750_7_fc
print cycle_change_750_7_fc
let q750[8] = 1e15*(qa8+qb8)/2
let off750[8] = 1e12*(ef8-er8)
let ino750[8] = 1e12*(if8-ir8)
let q_750_8_fc = q750[8]
let offset_750_8_ps = off750[8]
let cycle_change_750_8_fc = 1e15*(qb8-qa8)
print offset_750_8_ps
print q_750_8_fc
print cycle_change_750_8_fc
* zero crossing of the charge against the buffered offset, and against the inputs' own offset
let zo = 1e6
let zi = 1e6
let k = 0
while k < 8
  let qx = q750[k]
  let qy = q750[k+1]
  if qx*qy <= 0
    if qx <> qy
      let f = qx/(qx-qy)
      let zo = off750[k] + f*(off750[k+1]-off750[k])
      let zi = ino750[k] + f*(ino750[k+1]-ino750[k])
    end
  end
  let k = k + 1
end
let zero_offset_750_ps = zo
let input_zero_offset_750_ps = zi
print zero_offset_750_ps
print input_zero_offset_750_ps
let slope_750_fc_ps = (q750[8]-q750[0])/(off750[8]-off750[0])
print slope_750_fc_ps
.endc
.end
