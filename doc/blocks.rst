=====================================
PATIQ analog blocks, first cut
=====================================

Every block is an xschem leaf cell in ``xschem/`` with its own bench in ``bench/`` (decks, and command benches in ``bench/patiq_bench/``).
All figures in this document come from ``signoff sim signoff/patiq.toml BENCH --corner CORNER`` on the
schematic netlists, with junction areas and estimated wire loads, unless a row says otherwise. No block
is drawn yet.

1 Device count
==============

The loop deck holds the cells below. Its count is printed by the bench ``loop`` as ``mosfets``.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOSFETs
     - Instances in the loop
   * - ``vco``
     - 32
     - 1
   * - ``cml_div2``
     - 13
     - 1
   * - ``cml2cmos``
     - 7
     - 4
   * - ``tspc_div2``
     - 10
     - 7 (four in div16, three dummy loads)
   * - ``peak_det``
     - 2
     - 1
   * - ``pfd``
     - 30
     - 1
   * - ``cp``
     - 42
     - 1
   * - ``lf``
     - 0
     - 1
   * - ``bandgap``
     - 14
     - 1
   * - ``bias``
     - 24
     - 1
   * - ``comp``
     - 14
     - 0 (three in the core, not yet in the loop deck)

2 Oscillator
============

The tank is a centre-tapped coil of 0.757 nH with Q = 10.0 at 8 GHz (``spice/coil.spice``, checked by an
ac run of the model alone), an NMOS pair of 24/0.13 µm, two inversion-mode varactors of 30/0.3 µm with
their gates on the tank and their diffusions on vctrl, and a binary bank of 9.37, 18.65, 37.2 and 74.1 fF.
The tail DAC gives 1.20 mA at code 0 and 8.86 mA at code 31 (typical, DC). The tuning curves below come
from the bench ``vco``, which runs at the tail code that the amplitude budget picks at the corner, with four
vctrl points a band (``doc/plots/tuning_typical.png`` shows the typical run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail code
     - f_low_ghz
     - f_high_ghz
     - overlap_min_steps
     - coverage_min_steps
     - Kvco (MHz/V)
     - Tank power (mW)
   * - typical
     - 15
     - 7.246
     - 8.430
     - 1.06
     - 2.10
     - 363 to 405
     - 6.4 to 6.6
   * - slow
     - 31
     - 6.971
     - 8.137
     - 0.64
     - 1.65
     - 287 to 309
     - 7.8 to 8.1
   * - fast
     - 11
     - 7.542
     - 8.703
     - 1.10
     - 2.17
     - 388 to 443
     - 6.8 to 7.0

The peak detector gives vdd − vpk of 0.616, 0.567, 0.513 and 0.464 V for 0.25, 0.40, 0.55 and 0.70 V
single-ended (bench ``vco_peak``, typical). The same bench sets the power that the detector draws from each
swing against the power that the coil alone dissipates at that swing, the coil being the tank's largest
loss. The worst of the four amplitudes is 0.052 % at typical, 0.049 % at slow and 0.058 % at fast, against
the 2 % of the row ``peak_load``.

3 Dividers and buffers
======================

The divider's clock devices act as its tails, mirrored from ibias, with the clock AC-coupled through
75 fF. It puts 28 fF on each tank node. The figures are from the benches ``div2``, ``buffer`` and ``tspc``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Divides at 7.0, 8.0 and 8.8 GHz (0.3 V a side)
     - yes
     - yes (own deck with the corner's models)
     - yes
   * - Divider current
     - 2.99 mA
     - 2.23 mA (own deck)
     - 3.84 mA
   * - Buffer duty cycle, I and Q
     - 52.2 and 52.2 %
     - 43 and 18 % (fails)
     - 51.0 and 50.7 %
   * - Buffer swing
     - 1.27 V
     - 0.83 V
     - 1.34 V
   * - TSPC at 5 GHz
     - divides
     - divides
     - divides
   * - TSPC power at 4 GHz
     - 0.165 mW
     - 0.145 mW
     - 0.185 mW

The TSPC stage divides by exactly two at 5 GHz from a settled start and from starts with q and qb both
low and both high, at every corner (rows ``tspc_toggle``, ``tspc_toggle_low``, ``tspc_toggle_high``), and
its power at 4 GHz is held to 0.4 mW by the row ``tspc_power``.

The buffer fails its own bench at the slow corner, driven by the divider bench's 0.3 V a side. In the loop
deck at slow, where the tank swings 0.9 to 1.4 V, the buffers and div16 did run and the loop locked. The bench
``quad`` gives 0.94° with no mismatch and 9.83° as the worst of 20 mismatch samples at typical, against the
specification's 3°.

4 Phase detector, pump and filter
=================================

The pump steers a cascoded source and a cascoded sink of 250 µA each between vctrl and a dummy node
(vx), which a follower holds at vctrl. An always-on replica of both legs at a quarter of their width,
with its switch replicas on, carries 62 µA. An amplifier holds the replica's midpoint (rmid) at vctrl by
setting pbias, the gate of both sources, so the up current equals the sink current at the vctrl of the
moment. The amplifier's output and rmid are both high-impedance nodes, so a 1 pF Miller capacitor with a
5 kΩ series resistor from pbias to rmid compensates the loop. Each switch pair is driven by one two-stage
chain from up or dn. The first stage, a NAND with en, drives one gate of the pair and the second stage
drives the other gate from it, so the pair crosses within one stage. The up switch (12/0.13 µm) holds
about 7 fC of channel charge and the dn switch (6/0.13 µm) about 5 fC (W·L·Cox·Vov, estimated), and the
steering twin of each takes the opposite charge at the same edge.

With en low the NAND stages turn both main switches off and both steering switches on, pbias is pulled
to vdd and the sink's enable device, which sits below its cascode, opens. No enable device is in series
with vctrl. Preset connects the follower's input to vmid and its output to vctrl. The cell has 42
MOSFETs. Its static current, taken from the bias currents (250 µA pump, 62 µA replica, 180 µA
follower, 4 µA amplifier and the 25 µA bias diode), is about 0.52 mA, or 0.62 mW at 1.2 V. This power
is an estimate and was not simulated on its own.

The figures in the following table are from the bench ``cp`` (schematic) at each corner, except the
PFD reset pulse (bench ``pfd``) and the filter (bench ``lf``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - icp_ua (scaled to 25 µA into ibias)
     - 252.7
     - 235.8
     - 261.0
   * - mismatch_pct, 0.35 to 0.80 V
     - 0.054
     - 0.12
     - 0.028
   * - Highest vctrl within 2 % (V)
     - 0.86
     - 0.80
     - 0.92
   * - leak_na, en low, every switch state
     - 0.094
     - 0.90
     - 0.19
   * - preset_error_mv
     - 2.01
     - 6.25
     - 1.62
   * - replica_pm_deg, worst of 0.35, 0.575, 0.80 V
     - 88.9
     - 87.9
     - 91.1
   * - Replica loop unity gain (MHz)
     - 4.6 to 5.7
     - 2.6 to 3.2
     - 8.0 to 9.7
   * - Charge a cycle in phase at 0.35, 0.45, 0.575, 0.70, 0.80 V (fC)
     - 4.08, 1.01, −0.82, −0.50, 0.60
     - 4.47, 2.35, 0.86, 0.92, −0.84
     - 4.57, 0.89, −1.38, −1.31, −0.06
   * - charge_in_phase_ps (worst charge over the bench's Icp)
     - 14.8
     - 20.9
     - 13.2
   * - PFD reset pulse (ps)
     - 134
     - 188
     - 98
   * - Filter R, C1, C2
     - 8.00 kΩ, 27.0 pF, 1.37 pF
     - 8.96 kΩ, 29.8 pF, 1.51 pF
     - 7.14 kΩ, 24.3 pF, 1.24 pF

The replica loop's gain is taken from the closed loop as rmid/(vctrl − rmid), which assumes that the
amplifier responds to the difference of its inputs alone. The charge in phase is measured with ref and fb
from identical drivers (a pulse source with 30 ps edges behind 200 Ω of rppd, each node also loading an
inverter) through the present ``pfd`` cell, with vctrl held by a source, over cycles 4 to 7 between
mid-cycle points. It is divided by the Icp of the same run (275, 214 and 347 µA, since the bench's bias
resistor gives 27.3, 22.6 and 33.2 µA into ibias).

The row ``pump_phase_charge`` (3 ps) is not met. Above 0.45 V the charge stays within 1.4 fC at typical
and fast (about 5 ps), but at 0.35 V every corner gives about +4.5 fC. The up main gate is one stage from
up and the dn main gate two stages from dn, so the crossing of the two pairs depends on the driver sizes,
and widening the series pull-down of the up NAND from 2 to 4 µm moved the charge at 0.575 V by
about 11 fC (typical). The NMOS cascode is
close to the edge of saturation at 0.35 V. The present PFD's complementary outputs lead its true outputs
by about 60 ps, so the chains take up and dn alone, and upb and dnb carry only their wire load. The PFD's
reset pulse was taken with the PFD driven from pulse sources behind 200 Ω (ref) and 1 kΩ (fb).

The filter's R, C1 and C2 (bench ``lf``, admittance at 1 kHz and 100 MHz) follow the kit's rppd and MIM
spreads. Because the bias block sets Icp from its own rppd, Icp·R stays at 2.0 V, and the phase-domain loop
gain (``model/patiq/loopgain.py``, Kvco 270 to 460 MHz/V) keeps 3.6 to 6.6 MHz and at least 58° with R
within 15 % of 8 kΩ and C1 and C2 each within 20 % of nominal, in every combination. The rows
``filter_r``, ``filter_c1`` and ``filter_c2`` hold the filter inside that box. Taken one at a time, C1 below 15.5 pF or C2
above 2.5 pF takes the margin under 55°.

5 Reference and bias
====================

The figures are from the benches ``bandgap`` and ``bias``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - vbg at 1.08 V
     - 0.6006 V
     - 0.5978 V
     - 0.6052 V
   * - vbg at the corner's vdd
     - 0.5992 V
     - 0.5981 V
     - 0.6002 V
   * - Start-up (from the start of a 1 µs ramp)
     - 1.005 µs
     - 1.016 µs
     - 0.998 µs
   * - ibias_cp at code 4
     - 25.19 µA
     - 22.37 µA
     - 28.34 µA
   * - ibias_vco, ibias_cml
     - 100.75, 99.82 µA
     - 89.50, 88.71 µA
     - 113.38, 112.28 µA
   * - vdd − vmid
     - 0.622 V
     - 0.612 V
     - 0.632 V

The bias currents follow the rppd corner by about ±11 %, which holds Icp·R.

6 Comparator
============

The comparator ``comp`` is an NMOS pair of 8/1 µm on a static rppd tail of about 20 kΩ, loaded by a PMOS
latch whose two nodes are held at vdd by clocked PMOS devices while clk is low. When clk rises the reset
lets go, the pair discharges the two nodes at rates set by its inputs, and the latch regenerates. Two NAND
gates form an SR latch that keeps out through the reset half cycle, so out changes only when a decision
differs from the last one. It is high when inp is above inm. The core feeds it the complement of the
62.5 MHz logic clock, so it decides on the falling edge of the logic clock and is read on the next rising
edge.

Because the tail is static, the pair's sources stay near their level in reset, and most of the kick comes
from the pair's gate charge as one side falls into triode. Each input passes through an rppd of about
200 kΩ into 1 pF of MIM (200 ns). The kick charge moves between the gates and these capacitors, and only
a small part reaches the driving node before the reset returns it. The cell has 14 MOSFETs.

The offset is the mean of the two thresholds on a ramp of 0.67 mV a decision, up and then down, at three common
modes that follow the supply (0.35, 0.575 and 0.80 V at 1.2 V). They span the window comparators'
thresholds and the amplitude comparator's vpk and vamp. The kickback bench puts the two window comparators
on the ``lf`` cell as in the core, with vctrl between vlo and vhi, and takes the last whole clock cycle
after 1 µs of settling. The figures below come from the benches ``comp`` (12 mismatch samples a corner)
and ``comp_kick``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Offset with no mismatch, low, mid and high common mode
     - 0.00, 0.00, −0.01 mV
     - 0.32, 0.00, −0.03 mV
     - 0.00, 0.00, 0.01 mV
   * - Offset, mean and three sigma, low common mode
     - −0.01 ± 5.8 mV
     - −0.11 ± 6.1 mV
     - −0.14 ± 5.8 mV
   * - Offset, mean and three sigma, mid common mode
     - 0.14 ± 3.4 mV
     - 0.18 ± 3.6 mV
     - 0.14 ± 3.2 mV
   * - Offset, mean and three sigma, high common mode
     - 0.99 ± 6.3 mV
     - 0.85 ± 6.4 mV
     - 0.92 ± 5.8 mV
   * - Peak charge drawn from vctrl in a cycle (``kick_fc``)
     - 0.227 fC
     - 0.154 fC
     - 0.342 fC
   * - Largest area of the vctrl excursion in a cycle (``kick_mvns``)
     - 1.10 mV·ns
     - 0.65 mV·ns
     - 1.87 mV·ns
   * - Net charge from vctrl over the cycle
     - −0.0002 fC
     - 0.0022 fC
     - −0.0004 fC
   * - Decision within 0.67 mV of the threshold, worst of the three common modes
     - 6.83 ns
     - 7.94 ns
     - 4.48 ns
   * - Supply power of one comparator
     - 16.3 µW
     - 12.6 µW
     - 22.4 µW

The kick pulse on vctrl lasts a clock half cycle at 62.5 MHz, far outside the loop's bandwidth, so the
oscillator's phase follows its area. A sideband at the 4 GHz output is about Kvco times that area, and
2 mV·ns at 460 MHz/V gives −61 dBc, which is the limit of the row ``comp_kick_area``. The row
``comp_kick_charge`` holds the peak charge under 0.5 fC, below the 0.75 fC (3 ps of Icp) that the pump may
leave in a reference cycle. The first cut of the comparator, a StrongARM with a clocked tail, drew 29.2 fC
in a cycle, moved vctrl by 20.5 mV and gave 110 mV·ns (typical, own run with Gear integration because the
first cut stops the trapezoidal run), which would have put a sideband near −26 dBc at the output.

The input filters delay the comparator's view of its inputs by 200 ns (about 240 ns at slow, with the
high-resistance and high-capacitance corners). On the ramp the up and down thresholds therefore differ by
19 to 28 mV. About 13 to 20 mV of that is the filter's lag in both directions, and the remaining 5 to 8 mV
is hysteresis from the part of the kick that stays on the filter capacitors. The logic's amplitude trim reads amp_hi 0.48 µs after each code
change, so at slow about 14 % of a step in vpk is still on its way when the bit is decided.

Within one ramp step (0.67 mV) of the threshold the latch regenerates slowly, and at slow the decision
comes 7.9 ns after the clock edge, close to the 8 ns after which the logic reads it.

The benches were also run once outside the sign-off corners. With the fast process at 125 °C and 1.14 V,
every figure stays inside its row (kick 0.30 fC and 1.64 mV·ns, decision 5.7 ns). With the slow process at
−40 °C and 1.14 V the kickback is smaller (0.12 fC, 0.50 mV·ns), but the comparator at vdd − 0.85 V
(0.29 V) never trips. An own run of the same deck trips at 0.38 V with a decision of 8.1 ns and not at
0.35 or 0.36 V, which is where vlo sits at 1.14 V. The pair then runs far below its threshold and
discharges the latch nodes too slowly, so the low window comparator needs inputs that work at the bottom
of the window (PMOS or complementary), which is an open item.
