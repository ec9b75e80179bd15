PATIQ wcomp: window comparator offset over the window, and decision time
* ---------------------------------------------------------------------------
* wcomp.sp: window comparator offset and decision time
* ---------------------------------------------------------------------------
.options method=trap
* vlo, vmid and vhi come from the bandgap, so the common modes do not follow vdd
.param cmlo=0.35 cmmid=0.575 cmhi=0.80

vsup vdd 0 {vdd}

* the complement of the 62.5 MHz logic clock, 50 Ohm and 30 ps edges, rising at 8 ns
vclk ck 0 pulse(0 {vdd} 8n 30p 30p 7.97n 16n)
rclk ck clk 50

* inp ramps from -40 mV to +40 mV and back, 1.07 mV a decision. The latch's
* input filter (200 ns) makes the comparator trip late by the same amount on the
* way up and down, so the mean of the two thresholds is the offset and their
* difference holds the filter's lag as well as any hysteresis.
vinlo inpl 0 pwl(0 {cmlo-40m} 40n {cmlo-40m} 1240n {cmlo+40m} 2440n {cmlo-40m})
vinmid inpm 0 pwl(0 {cmmid-40m} 40n {cmmid-40m} 1240n {cmmid+40m} 2440n {cmmid-40m})
vinhi inph 0 pwl(0 {cmhi-40m} 40n {cmhi-40m} 1240n {cmhi+40m} 2440n {cmhi-40m})
vreflo inml 0 {cmlo}
vrefmid inmm 0 {cmmid}
vrefhi inmh 0 {cmhi}

* comparators at the window's ends and centre
x1 inpl inml clk outl vdd 0 wcomp
x2 inpm inmm clk outm vdd 0 wcomp
x3 inph inmh clk outh vdd 0 wcomp

* load: a logic input on each output
xnl fl outl 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xpl fl outl vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnm fm outm 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xpm fm outm vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnh fh outh 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xph fh outh vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
cfl fl 0 2f
cfm fm 0 2f
cfh fh 0 2f

.tran 10p 2440n 0 40p

.control
run
let half = v(vdd)[0] / 2
let diff_lo = v(inpl) - v(inml)
let diff_mid = v(inpm) - v(inmm)
let diff_hi = v(inph) - v(inmh)

* thresholds on the way up and down
meas tran t_up_lo when v(outl)=half rise=1 td=40n
meas tran t_dn_lo when v(outl)=half fall=1 td=1240n
meas tran t_up_mid when v(outm)=half rise=1 td=40n
meas tran t_dn_mid when v(outm)=half fall=1 td=1240n
meas tran t_up_hi when v(outh)=half rise=1 td=40n
meas tran t_dn_hi when v(outh)=half fall=1 td=1240n
meas tran th_up_lo find diff_lo at=t_up_lo
meas tran th_dn_lo find diff_lo at=t_dn_lo
meas tran th_up_mid find diff_mid at=t_up_mid
meas tran th_dn_mid find diff_mid at=t_dn_mid
meas tran th_up_hi find diff_hi at=t_up_hi
meas tran th_dn_hi find diff_hi at=t_dn_hi
let offset_lo_mv = (th_up_lo + th_dn_lo) / 2 * 1e3
let offset_mid_mv = (th_up_mid + th_dn_mid) / 2 * 1e3
let offset_hi_mv = (th_up_hi + th_dn_hi) / 2 * 1e3
let hysteresis_lo_mv = (th_up_lo - th_dn_lo) * 1e3
let hysteresis_mid_mv = (th_up_mid - th_dn_mid) * 1e3
let hysteresis_hi_mv = (th_up_hi - th_dn_hi) * 1e3
print offset_lo_mv offset_mid_mv offset_hi_mv
print hysteresis_lo_mv hysteresis_mid_mv hysteresis_hi_mv

* decision time at the threshold, from the clock edge before each trip
let tclk_up_lo = 8n + 16n * floor((t_up_lo - 8n) / 16n)
let tclk_dn_lo = 8n + 16n * floor((t_dn_lo - 8n) / 16n)
let tclk_up_mid = 8n + 16n * floor((t_up_mid - 8n) / 16n)
let tclk_dn_mid = 8n + 16n * floor((t_dn_mid - 8n) / 16n)
let tclk_up_hi = 8n + 16n * floor((t_up_hi - 8n) / 16n)
let tclk_dn_hi = 8n + 16n * floor((t_dn_hi - 8n) / 16n)
let decision_lo_ns = max(t_up_lo - tclk_up_lo, t_dn_lo - tclk_dn_lo) * 1e9
let decision_mid_ns = max(t_up_mid - tclk_up_mid, t_dn_mid - tclk_dn_mid) * 1e9
let decision_hi_ns = max(t_up_hi - tclk_up_hi, t_dn_hi - tclk_dn_hi) * 1e9
let decision_ns = max(max(decision_lo_ns, decision_mid_ns), decision_hi_ns)
print decision_ns

* supply power of one comparator over the last ten cycles
meas tran iavg avg i(vsup) from=2280n to=2440n
let comp_uw = abs(iavg) / 3 * v(vdd)[0] * 1e6
print comp_uw
.endc
.end
