PATIQ vco nodes: varactor-node pole
* ---------------------------------------------------------------------------
* vco_node.sp: varactor control node pole
* ---------------------------------------------------------------------------
* The VCO sits on its coil at mid band and tail code 16, not oscillating in
* the small-signal runs. vctrl comes from an ideal source at vmid, which is
* the stiffest the loop filter could be, so the pole is the node's own.

vtank vddt 0 {vdd}
vsupply vdd 0 {vdd}
vvctrl vctrl 0 dc 0.575 ac 1
ven en 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* reference current, V/R from vdd as in the tuning testbench
xribias vdd ibias 0 rppd w=1e-6 l=27e-6 b=0

xcoil outp outn vddt coil
xvco outp outn vctrl b3 b2 b1 b0 t4 t3 t2 t1 t0 en ibias vddt 0 vco

.control

* varactor node pole
ac dec 100 1e6 1e11
meas ac pole_hz when vdb(xvco.vvar)=-3 fall=1
let varactor_pole_mhz = pole_hz / 1e6
print varactor_pole_mhz
.endc
.end
