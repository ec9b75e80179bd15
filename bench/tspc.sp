tspc testbench
* ---------------------------------------------------------------------------
* tspc.sp: TSPC toggle speed, power and start-up
* ---------------------------------------------------------------------------

.param fclk=5e9

* supplies; the second stage is the load
vdut  vdd_dut  0 {vdd}
vload vdd_load 0 {vdd}
vmid  mid      0 {vdd/2}

* clock, 25 ps edges behind 100 ohm
vclk clk_src 0 pulse(0 {vdd} 0 25p 25p {0.5 / fclk - 25p} {1 / fclk})
rclk clk_src clk 100

* three copies started in different states
x1 clk q1 qb1 vdd_dut 0 tspc_div2
x2 clk q2 qb2 vdd_load 0 tspc_div2
x3 clk q3 qb3 vdd_load 0 tspc_div2
xload1 q1 l1 l1b vdd_load 0 tspc_div2
xload2 q2 l2 l2b vdd_load 0 tspc_div2
xload3 q3 l3 l3b vdd_load 0 tspc_div2
.ic v(qb1)=0 v(q2)=0 v(qb2)=0 v(q3)={vdd} v(qb3)={vdd}
.option rshunt=1e9 method=trap

.control

* 5 GHz
tran 0.4p 6n
meas tran s1 when v(q1)=v(mid) rise=4
meas tran e1 when v(q1)=v(mid) rise=12
let ratio_5g = 5e9 * (e1 - s1) / 8
meas tran s2 when v(q2)=v(mid) rise=4
meas tran e2 when v(q2)=v(mid) rise=12
let ratio_5g_start2 = 5e9 * (e2 - s2) / 8
meas tran s3 when v(q3)=v(mid) rise=4
meas tran e3 when v(q3)=v(mid) rise=12
let ratio_5g_start3 = 5e9 * (e3 - s3) / 8
print ratio_5g ratio_5g_start2 ratio_5g_start3
meas tran sl1 when v(l1)=v(mid) rise=2
meas tran el1 when v(l1)=v(mid) rise=6
let ratio_load = 2.5e9 * (el1 - sl1) / 4
print ratio_load
meas tran ck_x when v(clk)=v(mid) rise=20
meas tran q_x when v(q1)=v(mid) cross=1 td=ck_x
let delay_ps = (q_x - ck_x) * 1e12
print delay_ps
meas tran qb_x when v(qb1)=v(mid) cross=1 td=ck_x
let qb_delay_ps = (qb_x - ck_x) * 1e12
print qb_delay_ps
meas tran qh when v(q1)=v(mid) rise=1 td=ck_x
meas tran ql when v(q1)=v(mid) fall=1 td=qh
meas tran qh2 when v(q1)=v(mid) rise=1 td=ql
let duty_pct = 100 * (ql - qh) / (qh2 - qh)
print duty_pct

* 4 GHz power of one stage
alterparam fclk=4e9
reset
tran 0.5p 6n
meas tran idut avg i(vdut) from=2n to=6n
meas tran vsup avg v(vdd_dut) from=2n to=6n
let power_4g_mw = -idut * vsup * 1e3
meas tran s4 when v(q1)=v(mid) rise=4
meas tran e4 when v(q1)=v(mid) rise=12
let ratio_4g = 4e9 * (e4 - s4) / 8
print ratio_4g power_4g_mw

.endc
.end
