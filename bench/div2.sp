div2 testbench
* ---------------------------------------------------------------------------
* div2.sp: divide-by-2 range, input load and supply current
* ---------------------------------------------------------------------------
.include $ROOT/spice/outputs.spice
.include $ROOT/spice/div16.spice

.param fin=8e9 amp=0.3 acp=0

* supplies
vdiv vdd_div 0 {vdd}
vout vdd_out 0 {vdd}
vfb  vdd_fb  0 {vdd}
ven  en      0 {vdd}
vmid mid     0 {vdd/2}

* tank: centre tap at vdd, 200 ohm a side
vp sp 0 dc {vdd} ac {acp} sin({vdd} {amp} {fin} 0 0 0)
vn sn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rsp sp inp 200
rsn sn inn 200
xw_inp inp 0 cparasitic C=2f
xw_inn inn 0 cparasitic C=2f

* 100 uA reference, V/R as in the bias block
xrbias vdd_div ibias 0 rppd w=1e-6 l=23e-6 m=1 b=0

xdiv inp inn i ib q qb ibias vdd_div 0 cml_div2
xout i ib q qb en out_i out_q out_ib out_qb vdd_out 0 outputs
xfb  out_i fb fbb vdd_fb 0 div16

* sampler clock loads
xci  out_i  0 cap_cmim w=5.72e-6 l=5.72e-6 m=1
xcq  out_q  0 cap_cmim w=5.72e-6 l=5.72e-6 m=1
xcib out_ib 0 cap_cmim w=5.72e-6 l=5.72e-6 m=1
xcqb out_qb 0 cap_cmim w=5.72e-6 l=5.72e-6 m=1

* The ring is symmetric and a noiseless transient never leaves its balanced point,
* so the first latch starts split. rshunt gives the floating TSPC nodes a DC path.
.ic v(i)=1.1 v(ib)=0.8
.option rshunt=1e9 method=trap

.control

* input load a side, at the bias point
alterparam acp=1
reset
ac lin 1 8e9 8e9
let iin = (v(sp) - v(inp)) / 200
let cin_ff = imag(iin / v(inp)) / (2 * pi * 8e9) * 1e15
print cin_ff
alterparam acp=0

* 7.0 GHz
alterparam fin=7e9
reset
tran 2p 4n
meas tran a70 when v(i)=v(ib) rise=4
meas tran b70 when v(i)=v(ib) rise=12
let ratio_7g0 = 7e9 * (b70 - a70) / 8
print ratio_7g0

* 8.8 GHz
alterparam fin=8.8e9
reset
tran 2p 4n
meas tran a88 when v(i)=v(ib) rise=4
meas tran b88 when v(i)=v(ib) rise=12
let ratio_8g8 = 8.8e9 * (b88 - a88) / 8
print ratio_8g8

* 8.0 GHz, with the feedback divider settled
alterparam fin=8e9
reset
tran 2p 11n
meas tran a80 when v(i)=v(ib) rise=4
meas tran b80 when v(i)=v(ib) rise=16
let ratio_8g0 = 8e9 * (b80 - a80) / 12
print ratio_8g0
meas tran fb1 when v(fb)=v(mid) rise=1 td=3n
meas tran fb2 when v(fb)=v(mid) rise=1 td=fb1
let fb_mhz = 1e-6 / (fb2 - fb1)
print fb_mhz
meas tran idiv avg i(vdiv) from=3n to=11n
meas tran iout avg i(vout) from=3n to=11n
meas tran ifb  avg i(vfb)  from=3n to=11n
let div_ma = -idiv * 1e3
let outputs_ma = -iout * 1e3
let div16_ma = -ifb * 1e3
print div_ma outputs_ma div16_ma
meas tran swing_hi max v(i) from=3n to=11n
meas tran swing_lo min v(i) from=3n to=11n
let swing_v = swing_hi - swing_lo
print swing_v
meas tran clk_x when v(inp)=v(inn) rise=20
meas tran out_x when v(i)=v(ib) cross=1 td=clk_x
let delay_ps = (out_x - clk_x) * 1e12
print delay_ps

.endc
.end
