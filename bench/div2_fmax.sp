div2_fmax testbench
* ---------------------------------------------------------------------------
* div2_fmax.sp: highest input frequency the divider halves
* ---------------------------------------------------------------------------

.param fin=8e9 amp=0.3

* supplies
vdiv vdd_div 0 {vdd}

* tank: centre tap at vdd, 200 ohm a side, least amplitude
vp sp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
vn sn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rsp sp inp 200
rsn sn inn 200
xw_inp inp 0 cparasitic C=2f
xw_inn inn 0 cparasitic C=2f

* 100 uA reference, V/R as in the bias block
xrbias vdd_div ibias 0 rppd w=1e-6 l=23e-6 m=1 b=0

xdiv inp inn i ib q qb ibias vdd_div 0 cml_div2

* Each output drives one converter's AC-coupled input, 18.9 fF at typical (17.1 slow,
* 21.6 fast, cml2cmos at 4 GHz), and its 3 fF wire. cml2cmos is no cell of this
* configuration, so a 3.5 um MIM of the same value stands in for it.
xci  i  0 cap_cmim w=3.5e-6 l=3.5e-6 m=1
xcib ib 0 cap_cmim w=3.5e-6 l=3.5e-6 m=1
xcq  q  0 cap_cmim w=3.5e-6 l=3.5e-6 m=1
xcqb qb 0 cap_cmim w=3.5e-6 l=3.5e-6 m=1
xw_i  i  0 cparasitic C=3f
xw_ib ib 0 cparasitic C=3f
xw_q  q  0 cparasitic C=3f
xw_qb qb 0 cparasitic C=3f

* The ring is symmetric and a noiseless transient never leaves its balanced point,
* so the first latch starts split.
.ic v(i)=1.1 v(ib)=0.8
.option method=trap

.control

* Bisection between 6 and 18 GHz in 7 steps (94 MHz). A step divides when I and Q
* both run at half the input over four late output periods, within 1 %. Each
* measure starts from -1 because a failed meas keeps the value it had.
let low = 6e9
let high = 18e9
let fin_now = low
let first = 1
repeat 8
  if first = 0
    let fin_now = (low + high) / 2
  end
  alterparam fin = $&fin_now
  reset
  tran 1p 3.2n
  let ia = -1
  let ib4 = -1
  let qa = -1
  let qb4 = -1
  meas tran ia  when v(i)=v(ib) rise=1 td=1.5n
  meas tran ib4 when v(i)=v(ib) rise=5 td=1.5n
  meas tran qa  when v(q)=v(qb) rise=1 td=1.5n
  meas tran qb4 when v(q)=v(qb) rise=5 td=1.5n
  let divides = 0
  if ia > 0 & ib4 > ia & qa > 0 & qb4 > qa
    let ratio_i = fin_now * (ib4 - ia) / 4
    let ratio_q = fin_now * (qb4 - qa) / 4
    if abs(ratio_i - 2) < 0.02 & abs(ratio_q - 2) < 0.02
      let divides = 1
    end
  end
  echo "step at $&fin_now Hz divides: $&divides"
  if first = 1
    let first = 0
    if divides = 0
      let high = low
      let low = 0
      break
    end
  else
    if divides = 1
      let low = fin_now
    else
      let high = fin_now
    end
  end
end
let fmax_ghz = low / 1e9
print fmax_ghz

.endc
.end
