PATIQ comp: offset from a slow ramp and decision time
* ---------------------------------------------------------------------------
* comp.sp: comparator offset, hysteresis and decision time
* ---------------------------------------------------------------------------
.options method=trap
.param cmlo={vdd - 0.80} cmhi={vdd - 0.35}

vsup vdd 0 {vdd}

* 62.5 MHz clock behind 50 Ohm, 30 ps edges, first rising edge at 8 ns
vclk ck 0 pulse(0 {vdd} 8n 30p 30p 7.97n 16n)
rclk ck clk 50

* inp ramps from -30 mV to +30 mV and back over 100 cycles each (0.6 mV a decision),
* then holds -25 mV and steps to +25 mV and back, so that mismatch samples still flip
vinlo inpl 0 pwl(0 {cmlo-30m} 100n {cmlo-30m} 1700n {cmlo+30m} 3300n {cmlo-30m} 3302n {cmlo-25m}
+ 3346n {cmlo-25m} 3346.1n {cmlo+25m} 3378n {cmlo+25m} 3378.1n {cmlo-25m})
vinmlo inml 0 {cmlo}
vinhi inph 0 pwl(0 {cmhi-30m} 100n {cmhi-30m} 1700n {cmhi+30m} 3300n {cmhi-30m} 3302n {cmhi-25m}
+ 3346n {cmhi-25m} 3346.1n {cmhi+25m} 3378n {cmhi+25m} 3378.1n {cmhi-25m})
vinmhi inmh 0 {cmhi}

* comparators at the lowest and highest common mode they see
x1 inpl inml clk outl vdd 0 comp
x2 inph inmh clk outh vdd 0 comp

* load: a logic input on each output
xnl fl outl 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xpl fl outl vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnh fh outh 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xph fh outh vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
cfl fl 0 2f
cfh fh 0 2f

.tran 10p 3400n 0 40p

.control
run
let half = v(vdd)[0] / 2
let diff_lo = v(inpl) - v(inml)
let diff_hi = v(inph) - v(inmh)

* thresholds on the way up and down
meas tran t_up_lo when v(outl)=half rise=1 td=100n
meas tran t_dn_lo when v(outl)=half fall=1 td=1700n
meas tran t_up_hi when v(outh)=half rise=1 td=100n
meas tran t_dn_hi when v(outh)=half fall=1 td=1700n
meas tran th_up_lo find diff_lo at=t_up_lo
meas tran th_dn_lo find diff_lo at=t_dn_lo
meas tran th_up_hi find diff_hi at=t_up_hi
meas tran th_dn_hi find diff_hi at=t_dn_hi
let offset_lo_mv = (th_up_lo + th_dn_lo) / 2 * 1e3
let offset_hi_mv = (th_up_hi + th_dn_hi) / 2 * 1e3
let hysteresis_lo_mv = (th_up_lo - th_dn_lo) * 1e3
let hysteresis_hi_mv = (th_up_hi - th_dn_hi) * 1e3
let offset_mv = max(abs(offset_lo_mv), abs(offset_hi_mv))
print offset_lo_mv offset_hi_mv hysteresis_lo_mv hysteresis_hi_mv offset_mv

* decision time at 25 mV overdrive, clock edges at 3352 ns and 3384 ns
meas tran dr_lo trig v(clk) val=half rise=1 td=3350n targ v(outl) val=half rise=1 td=3350n
meas tran df_lo trig v(clk) val=half rise=1 td=3382n targ v(outl) val=half fall=1 td=3382n
meas tran dr_hi trig v(clk) val=half rise=1 td=3350n targ v(outh) val=half rise=1 td=3350n
meas tran df_hi trig v(clk) val=half rise=1 td=3382n targ v(outh) val=half fall=1 td=3382n
let decision_lo_ns = max(dr_lo, df_lo) * 1e9
let decision_hi_ns = max(dr_hi, df_hi) * 1e9
let decision_ns = max(decision_lo_ns, decision_hi_ns)
print decision_lo_ns decision_hi_ns decision_ns

* supply power of one comparator over the last ten cycles
meas tran iavg avg i(vsup) from=3240n to=3400n
let comp_uw = abs(iavg) / 2 * v(vdd)[0] * 1e6
print comp_uw
.endc
.end
