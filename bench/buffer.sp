buffer testbench
* ---------------------------------------------------------------------------
* buffer.sp: cml2cmos duty cycle, swing and disable
* ---------------------------------------------------------------------------
.include $ROOT/spice/outputs.spice

.param enable=1

* supplies
vdiv vdd_div 0 {vdd}
vout vdd_out 0 {vdd}
ven  en      0 {enable * vdd}
vmid mid     0 {vdd/2}

* divider at 8 GHz from a tank-like source, least amplitude
vp sp 0 dc {vdd} sin({vdd} 0.3 8e9 0 0 0)
vn sn 0 dc {vdd} sin({vdd} 0.3 8e9 0 0 180)
rsp sp inp 200
rsn sn inn 200
xw_inp inp 0 cparasitic C=2f
xw_inn inn 0 cparasitic C=2f
xrbias vdd_div ibias 0 rppd w=1e-6 l=23e-6 m=1 b=0
xdiv inp inn i ib q qb ibias vdd_div 0 cml_div2

* buffers, each into 50 fF and one TSPC clock input
xout i ib q qb en out_i out_q out_ib out_qb vdd_out 0 outputs
xfirst out_i first first_b vdd_out 0 tspc_div2
xci  out_i  0 cap_cmim w=5.72e-6 l=5.72e-6 m=1
xcq  out_q  0 cap_cmim w=5.72e-6 l=5.72e-6 m=1
xcib out_ib 0 cap_cmim w=5.72e-6 l=5.72e-6 m=1
xcqb out_qb 0 cap_cmim w=5.72e-6 l=5.72e-6 m=1

* Start the ring split and give the floating TSPC nodes a DC path.
.ic v(i)=1.1 v(ib)=0.8
.option rshunt=1e9 method=trap

.control

* enabled
tran 2p 8n
meas tran ri1 when v(out_i)=v(mid) rise=1 td=6n
meas tran fi1 when v(out_i)=v(mid) fall=1 td=ri1
meas tran ri2 when v(out_i)=v(mid) rise=1 td=fi1
let duty_i_pct = 100 * (fi1 - ri1) / (ri2 - ri1)
print duty_i_pct
meas tran rq1 when v(out_q)=v(mid) rise=1 td=6n
meas tran fq1 when v(out_q)=v(mid) fall=1 td=rq1
meas tran rq2 when v(out_q)=v(mid) rise=1 td=fq1
let duty_q_pct = 100 * (fq1 - rq1) / (rq2 - rq1)
print duty_q_pct
meas tran high_i max v(out_i) from=6n to=8n
meas tran low_i  min v(out_i) from=6n to=8n
let swing_v = high_i - low_i
print swing_v
meas tran cml_x when v(i)=v(ib) rise=1 td=6n
meas tran cmos_x when v(out_i)=v(mid) rise=1 td=cml_x
let delay_ps = (cmos_x - cml_x) * 1e12
print delay_ps
meas tran rise_a when v(out_i)=0.24 rise=1 td=6n
meas tran rise_b when v(out_i)=0.96 rise=1 td=rise_a
let rise_ps = (rise_b - rise_a) * 1e12
print rise_ps
meas tran iout avg i(vout) from=6n to=8n
let outputs_ma = -iout * 1e3
print outputs_ma

* disabled: out held low, no class-A or crowbar current
alterparam enable=0
reset
tran 2p 3n
meas tran off_high max v(out_i) from=2n to=3n
meas tran ioff avg i(vout) from=2n to=3n
let off_ua = -ioff * 1e6
print off_high off_ua

.endc
.end
