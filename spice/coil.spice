* ---------------------------------------------------------------------------
* coil.spice: centre-tapped tank coil, pi model
* ---------------------------------------------------------------------------
* Differential inductance 0.757 nH and Q = 10.0 at 8 GHz, from an ac run of this
* model alone. The halves couple with k = 0.5, so 0.25 nH a half gives the total.
* Oxide capacitance and substrate resistance sit at each end; the substrate is
* the global ground.

.subckt coil p n ct
.param lhalf=0.25n kmutual=0.5 rhalf=1.83 cox=10f rsub=400

* windings
l1 p a {lhalf}
r1 a ct {rhalf}
l2 ct b {lhalf}
r2 b n {rhalf}
k12 l1 l2 {kmutual}

* oxide and substrate
c1 p sp {cox}
rs1 sp 0 {rsub}
c2 n sn {cox}
rs2 sn 0 {rsub}
.ends coil
