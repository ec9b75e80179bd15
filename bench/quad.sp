quad testbench
* ---------------------------------------------------------------------------
* quad.sp: quadrature error of the four loaded CMOS phases
* ---------------------------------------------------------------------------
.include $ROOT/spice/outputs.spice
.include $ROOT/spice/div16.spice

* supplies
vdiv vdd_div 0 {vdd}
vout vdd_out 0 {vdd}
vfb  vdd_fb  0 {vdd}
ven  en      0 {vdd}
vmid mid     0 {vdd/2}

* tank at 8 GHz, 200 ohm a side, least amplitude
vp sp 0 dc {vdd} sin({vdd} 0.3 8e9 0 0 0)
vn sn 0 dc {vdd} sin({vdd} 0.3 8e9 0 0 180)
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

* The ring starts split, because a noiseless transient stays at its balanced point.
.ic v(i)=1.1 v(ib)=0.8
.option rshunt=1e9 method=trap

.control

* Edges are taken from 5 ns, after the buffers' self-bias has settled.
tran 2p 6.6n

* rising edges in the order I, Q, Ib, Qb
meas tran i1 when v(out_i)=v(mid) rise=1 td=5n
meas tran q1 when v(out_q)=v(mid) rise=1 td=i1
meas tran ib1 when v(out_ib)=v(mid) rise=1 td=q1
meas tran qb1 when v(out_qb)=v(mid) rise=1 td=ib1
meas tran i2 when v(out_i)=v(mid) rise=1 td=qb1
meas tran q2 when v(out_q)=v(mid) rise=1 td=i2
meas tran ib2 when v(out_ib)=v(mid) rise=1 td=q2
meas tran qb2 when v(out_qb)=v(mid) rise=1 td=ib2
meas tran i3 when v(out_i)=v(mid) rise=1 td=qb2
meas tran q3 when v(out_q)=v(mid) rise=1 td=i3
meas tran ib3 when v(out_ib)=v(mid) rise=1 td=q3
meas tran qb3 when v(out_qb)=v(mid) rise=1 td=ib3
meas tran i4 when v(out_i)=v(mid) rise=1 td=qb3
meas tran q4 when v(out_q)=v(mid) rise=1 td=i4
meas tran ib4 when v(out_ib)=v(mid) rise=1 td=q4
meas tran qb4 when v(out_qb)=v(mid) rise=1 td=ib4
meas tran i5 when v(out_i)=v(mid) rise=1 td=qb4

* worst deviation of the sixteen spacings from 90 degrees
let period = (i5 - i1) / 4
let e1 = abs((q1 - i1) / period * 360 - 90)
let e2 = abs((ib1 - q1) / period * 360 - 90)
let e3 = abs((qb1 - ib1) / period * 360 - 90)
let e4 = abs((i2 - qb1) / period * 360 - 90)
let e5 = abs((q2 - i2) / period * 360 - 90)
let e6 = abs((ib2 - q2) / period * 360 - 90)
let e7 = abs((qb2 - ib2) / period * 360 - 90)
let e8 = abs((i3 - qb2) / period * 360 - 90)
let e9 = abs((q3 - i3) / period * 360 - 90)
let e10 = abs((ib3 - q3) / period * 360 - 90)
let e11 = abs((qb3 - ib3) / period * 360 - 90)
let e12 = abs((i4 - qb3) / period * 360 - 90)
let e13 = abs((q4 - i4) / period * 360 - 90)
let e14 = abs((ib4 - q4) / period * 360 - 90)
let e15 = abs((qb4 - ib4) / period * 360 - 90)
let e16 = abs((i5 - qb4) / period * 360 - 90)
compose spacing_errors values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8 $&e9 $&e10 $&e11 $&e12 $&e13 $&e14 $&e15 $&e16
let error_deg = vecmax(spacing_errors)
let period_ps = period * 1e12
print period_ps error_deg

.endc
.end
