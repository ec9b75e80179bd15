=====================================
PATIQ analog blocks, first cut
=====================================

Every block is an xschem leaf cell in ``xschem/`` with its own bench in ``bench/`` (decks, and command benches in ``bench/patiq_bench/``).
All figures in this document come from ``signoff sim signoff/patiq.toml BENCH --corner CORNER`` on the
schematic netlists, with junction areas and estimated wire loads, unless a row says otherwise. The
oscillator table of section 2 and the divider and buffer figures of section 3 were re-run with the drawn
divider extracted, as those sections say. The other blocks hold no divider, so their figures stand.

1 Device count
==============

The loop deck holds the cells below. Its count is printed by the bench ``loop`` as ``mosfets``.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOSFETs
     - Instances in the loop
   * - ``vco``
     - 40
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
     - 56
     - 1
   * - ``phase_wide``
     - 11
     - 1
   * - ``cp``
     - 49
     - 1
   * - ``lf``
     - 0
     - 1
   * - ``bandgap``
     - 15
     - 1
   * - ``bias``
     - 26
     - 1
   * - ``comp``
     - 14
     - 1 (the amplitude comparator)
   * - ``wcomp``
     - 22
     - 2 (the window comparators)

2 Oscillator
============

The tank is a centre-tapped coil of 0.757 nH with Q = 10.0 at 8 GHz (``spice/coil.spice``, checked by an
ac run of the model alone), an NMOS pair of 24/0.13 µm, four inversion-mode varactors of 18/0.3 µm (two a side) and a
binary bank of 9.37, 18.65, 37.2 and 74.1 fF. Each varactor's gate is coupled to the tank through 243 fF
and biased through 4 kΩ, one varactor a side from the low bias (vgbfl) and the other from the high bias
(vgbfh), and the diffusions sit on vvar, which is vctrl through 330 Ω with 1.0 pF to ground. The tuning curves below come from the bench ``vco``, which runs at the tail code that the
amplitude budget picks at the corner, with four vctrl points a band, and biases the cell from the bandgap
and the bias block. The overlap of two adjacent codes is the span of frequency that both reach over the
pump's window, in units of the distance between their frequencies at vmid. That distance is taken whichever
way the code moves the frequency, so the bench still gives its figures for a bank wired out of order. Kvco
rises as the amplitude falls, and at the fast corner's code 5 it is 484 to 564 MHz/V at vmid. The
figures below come from the split varactor bias of section 2.1 (bench ``vco`` of commit 98c16a3,
schematic with the divider extracted, one ``signoff sim`` run at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail code
     - f_low_ghz
     - f_high_ghz
     - overlap_min_steps
     - coverage_min_steps
     - Kvco at vmid (MHz/V)
     - vctrl_drift_mv
   * - typical
     - 7
     - 7.261
     - 8.485
     - 1.32
     - 2.40
     - 412 to 471
     - 77.0
   * - slow
     - 15
     - 6.982
     - 8.144
     - 0.69
     - 1.72
     - 287 to 319
     - 66.2
   * - fast
     - 5
     - 7.570
     - 8.810
     - 1.69
     - 2.80
     - 484 to 564
     - 66.5

2.1 Varactor bias
-----------------

The varactors' capacitance follows their threshold, which falls by about 0.6 mV/K. A varactor biased
straight from vctrl needed 96 to 117 mV more vctrl at 125 °C than at −40 °C to hold one band at one
frequency (the same measurement run once on the first cut's cell, band 8, typical and slow). The gate bias therefore comes from a threshold replica. The
replica is a copy of the varactor device (60/0.3 µm) that carries 50 µA of the bias block's V/R current,
with its source on 9.6 kΩ of rppd at 0.48 V, a bandgap voltage times a resistor ratio. Its gate is the
low tap (vgb), and 4.8 kΩ above it carry the same current to the high tap (vgbh), 0.24 V higher over the
resistor spread. Each tap reaches its varactors through 832 kΩ with 4.8 pF to ground. vdd does not enter.

The two halves are biased apart so that their capacitance steps fall at different vctrl and their slopes
add to a flatter Kvco over the pump's window. With one bias the step was narrow at the fast corner, where
the amplitude budget picks a small swing, and Kvco fell from 574 MHz/V at 0.53 V to about 230 MHz/V at
0.35 V, more than the bandwidth window's ratio of 2 inside one band. The split brings this to 313 to 515
MHz/V over every lock point at fast (model bench, schematic). The high tap leaves the replica's PMOS
source 0.12 V of headroom at slow and 1.14 V, which limits how far apart the taps can go. The replica's own gate-source voltage moves by about −0.6 mV/K (operating point, typical), so vgb
follows the varactor's threshold down when the die heats.

The figure vctrl_drift_mv is the largest move of the locked vctrl over bands 0, 8 and 15 when the band
search runs at vmid at one end of the range and the loop holds that band and frequency at the other, in
both directions, at the corner's process and supply (bench ``vco``). The specification's window is then
still met with about 70 mV of margin at each end after half a band step of search residue (slow, the narrowest).

The 2f0 current of the varactors (common mode on vvar) flows into the local 1.0 pF, and the 330 Ω keeps
it off the loop filter. The pole that the varactor node adds to the loop is given in the following table
(bench ``vco_node``, with vctrl from a stiff source). The same bench gives the noise across one low-half varactor
from its bias network at 1 MHz. The oscillator's phase-noise estimate (bench ``vco_pn``) carries the
bias network's noise with the varactors, and gives −122.0 dBc/Hz at 1 MHz for that group at slow.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - varactor_pole_mhz
     - 418.8
     - 359.6
     - 491.1
   * - varactor_noise_nv (nV/√Hz at 1 MHz)
     - 9.0
     - 10.5
     - 7.9
   * - varactor_bias_settle_us (both taps within 2 mV, settle high)
     - 0.75
     - 1.06
     - 0.52

2.2 Tail DAC and its filter
---------------------------

The tail DAC is a fixed 80/0.5 µm leg and five binary legs of 36/0.5 µm per LSB, mirrored 10 and 4.5 times
from the 100 µA diode, each switched by a 0.13 µm device. In oscillation code 31 draws 9.05 mA at the slow
corner, 11.59 mA at typical and 13.49 mA at fast, and code 0 about 1 mA (bench ``technique``, tank supply
current). The top codes leave the tail devices in triode, so the DAC is compressed there. The budget
chooses codes 9, 15 and 5 (typical, slow, fast), which leaves 16 or more codes of trim reserve.

The tail gates are fed through 198 kΩ of rppd with 15 pF of MIM to ground, so the bias block's noise and
the mirror diode's are filtered above the corner. An NMOS switch across the resistor closes while settle
is high. The logic closes it with osc_en, keeps it closed through both amplitude trims and opens it
before each count window. The same signal closes a PMOS switch across each 832 kΩ of the varactor bias.
The figures below are from the bench ``vco_node``, where en and the reference current step up at time
zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - tail_filter_khz (settle low)
     - 38.4
     - 32.0
     - 45.4
   * - bypass_settle_us (tail gates within 1 %, settle high)
     - 0.21
     - 0.35
     - 0.13
   * - filtered_settle_us (the same with settle low)
     - 17.7
     - 20.8
     - 15.0

2.3 Band steps
--------------

The bench ``bank`` (``bench/bank.sp``) holds 16 copies of the cell, one for each band code, with vctrl at
vmid (0.575 V), tail code 16 and en high. Both tank ports of each copy sit on vdd through a balanced ac
source, so no copy oscillates, and the differential capacitance at 8 GHz is taken from the small-signal
tank current at the operating point. It holds the pair, the varactors and the bank with its switches and
wire estimates. The coil, divider and peak detector are not in the deck, because they add the same
capacitance to every code. One run of the deck takes 2.5 to 3.8 s of CPU (ngspice, one thread).

At typical bit 0 adds 9.30 fF, and bits 1, 2 and 3 add 2.04, 4.13 and 8.26 times as much, although their
MIM areas are less than binary. Bit 0 adds 70 % of its MIM pair's 13.2 fF and bit 3 adds 80 % of 96.5 fF
(MIM pairs from an ac run of the kit's MIM model alone, typical). The steps that
carry into bit 3 (band 7 to 8) and into bit 2 are therefore the largest, and a step of bit 0 alone is the
smallest. The row ``band_step`` holds the step farthest from the mean step to 0.7 to 1.3 of it. The upper
bound comes from the bench ``vco``, where a band covers 1.72 local steps at slow, so a step of 1.3 mean
steps would still leave about 0.32 steps of overlap against the 0.25 of ``band_overlap``. The lower bound
mirrors it about the mean, and a bank wired out of order gives a negative step.

The figures are given in the following table, from ``signoff sim signoff/patiq.toml bank --corner
CORNER`` at each corner on the schematic of commit 57ad5f0. The faulted row comes from the same command
on a copy of the tree with ``tests/faults/bank_bits_swapped.patch`` applied and ``make netlists`` run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - cap_band00_ff (band 0)
     - 452.81
     - 480.75
     - 423.77
   * - cap_band15_ff (band 15)
     - 596.29
     - 640.26
     - 550.91
   * - mean_step_ff
     - 9.565
     - 10.634
     - 8.476
   * - step_min_ratio
     - 0.972
     - 0.975
     - 0.968
   * - step_max_ratio
     - 1.067
     - 1.058
     - 1.081
   * - step_worst_ratio (``band_step``, 0.7 to 1.3)
     - 1.067
     - 1.058
     - 1.081
   * - step_worst_ratio with bank bits 1 and 2 swapped
     - −2.997
     - −2.998
     - −2.997
   * - CPU time of the deck (s)
     - 2.5
     - 2.7
     - 3.8

2.4 Ports
---------

The cell's ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - outp, outn
     - inout
     - tank, to the coil's ends
   * - vctrl
     - in
     - control voltage from the loop filter
   * - band[3:0]
     - in
     - bank code, band 0 highest
   * - tail[4:0]
     - in
     - tail DAC code
   * - en
     - in
     - tail on; low grounds the tail gates
   * - settle
     - in
     - high closes the bypass of the tail and varactor bias filters
   * - ibias
     - in
     - 100 µA reference current from the bias block
   * - vdd, vss
     - inout
     - supply

The peak detector gives vdd − vpk of 0.616, 0.567, 0.513 and 0.464 V for 0.25, 0.40, 0.55 and 0.70 V
single-ended (bench ``vco_peak``, typical). The same bench sets the power that the detector draws from each
swing against the power that the coil alone dissipates at that swing, the coil being the tank's largest
loss. The worst of the four amplitudes is 0.052 % at typical, 0.049 % at slow and 0.058 % at fast, against
the 2 % of the row ``peak_load``.

3 Dividers and buffers
======================

The divider's clock devices act as its tails, mirrored from ibias, with the clock AC-coupled through
75 fF. Its layout and its extracted-against-schematic figures are in the document "PATIQ divider layout,
cml_div2". The divider and buffer figures below are from the benches ``div2`` and ``buffer``, one
``signoff sim`` run at each corner of commit c17cb85 with the divider extracted, and the TSPC figures
from the bench ``tspc``, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Divides at 7.0, 8.0 and 8.8 GHz (0.3 V a side)
     - yes
     - yes
     - yes
   * - Divider current
     - 3.64 mA
     - 2.67 mA
     - 4.69 mA
   * - Buffer duty cycle, I and Q
     - 51.3 and 51.3 %
     - 51.8 % and no edge on Q (fails)
     - 50.6 and 50.4 %
   * - Buffer swing
     - 1.27 V
     - 0.82 V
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
deck at slow the buffers and div16 run and the loop locks. The quadrature error is the datasheet's
row ``quadrature`` (section 6.1, bench ``quad``).

4 Phase detector, pump and filter
=================================

The pump steers a cascoded source and a cascoded sink of 250 µA each between vctrl and a dummy node
(vx), which a follower holds at vctrl. An always-on replica of both legs at a quarter of their width,
with its switch replicas on, carries 62 µA. An amplifier holds the replica's midpoint (rmid) at vctrl by
setting pbias, the gate of both sources, so the up current equals the sink current at the vctrl of the
moment. The amplifier's output and rmid are both high-impedance nodes, so a 1 pF Miller capacitor with a
5 kΩ series resistor from pbias to rmid compensates the loop. The source's pair is driven from ``up``
and the sink's pair from ``dnb``, one pump stage each. A NAND of up and en drives the up main gate (up_main), and a NOR of dnb and enb drives
the dn main gate (dn_main). Each steering gate is an inverter on its main gate, so both pairs turn on
make-before-break and the timing of each pulse is set by its main gate alone. The main-gate drivers
are sized for sharp edges (NAND pull-down 6 µm in series, pull-up 3 µm, NOR pull-up 8 µm in series),
because slow edges let the crossing of each switch follow vctrl. The NOR's pull-down (0.75 µm) trims
the dn pulse to the up pulse, with the wide-pulse detector's gates on upb and dnb. The up switch (12/0.13 µm) holds about 7 fC of channel charge and the
dn switch (6/0.13 µm) about 5 fC (W·L·Cox·Vov, estimated), and the steering twin of each takes the
opposite charge at the same edge.

With en low the NAND and NOR stages turn both main switches off and both steering switches on, so both
legs keep running into vx. The source and sink therefore never stop in track or hold, and enabling
the pump moves no charge. pbias sees no step, and sinkn and sourcep already sit at vx, which the
follower holds at vctrl. No enable device is in series with vctrl. Preset stops the legs instead. A PMOS
switch above the source device (MPE) and the sink's device below its cascode (MNE) are switched by
preset through a local two-inverter buffer (presetb, preset_gate). Preset must stop them, because from
vctrl at 0 V the replica amplifier turns the source off while the sink still draws 250 µA from vx, and
the follower's 180 µA tail cannot lift vctrl. The replica and its amplifier keep running in preset (its
own twins of MPE and MNE are held on), so pbias is at its value when preset falls. A 2 pF MIM on vmid
holds the cascode gates against their switching kicks, because the bias block's vmid comes from a
resistor string. Preset connects the follower's input to vmid and its output to vctrl. The cell has 49
MOSFETs. Its static current, taken from the bias currents (250 µA pump, 62 µA replica, 180 µA
follower, 4 µA amplifier and the 25 µA bias diode), is about 0.52 mA, or 0.62 mW at 1.2 V, in track
and in hold alike. This power is an estimate and was not simulated on its own.

MPE's gate is driven by a 1/0.5 µm inverter, as it was when the gate was enb. When MPE first moved to a
hard gate the charge in phase at 0.575 V rose by 2.5 fC a cycle (typical), because MPE's switching had
coupled into enb, which also drives the NOR's series pull-up and its pull-down. The NOR's pull-down was
re-trimmed from 0.85 to 0.72 µm for that (0.60, 0.70 and 0.85 µm gave −3.10, −0.52 and +2.30 fC in a
side deck of one detector and pump at 0.575 V, typical). The wide-pulse detector then added about 5 µm
of gate to each of upb and dnb, which delays both pulses alike and moved ``pfd_zero`` by +2.3 to
+3.4 ps, so the pull-down was re-trimmed to 0.75 µm (section 3 of the failures document).

The sink device (MNS, 80/1 µm) sits below its cascode, whose gate is at vmid, and its drain is left
at about 0.16 V at typical and 0.13 V at slow (DC side deck, 25 µA into ibias). It is therefore not fully saturated, and the diode MNB was
trimmed to 7.1 µm for 250 µA at that drain voltage. The mirror's ratio falls as its current rises,
because MNS then needs more drain voltage than it has. The bench ``cp`` therefore trims a source in
series with its bias resistor to give exactly 25 µA into ibias for the row ``pump_current``, and keeps
the resistor's own current for the other figures. With the current scaled linearly from the
resistor's current instead, the row read 252.7, 235.8 and 261.0 µA at typical, slow and fast, and
221.4 µA at the crossing slow_bcs.

The figures in the following table are from the bench ``cp`` (schematic) at each corner, except the
PFD reset pulse (bench ``pfd``) and the filter (bench ``lf``). All are from the CI run of commit eefc7e5
except icp_ua, from ``signoff sim signoff/patiq.toml cp --corner CORNER`` after the bench began to trim
its bias source to exactly 25 µA (the bench's other figures did not move in those runs), and the
filter's, taken after its re-centre (``signoff sim signoff/patiq.toml lf --corner CORNER``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - icp_ua (exactly 25 µA into ibias)
     - 255.2
     - 227.9
     - 265.7
   * - mismatch_pct, 0.35 to 0.80 V
     - 0.067
     - 0.17
     - 0.033
   * - Highest vctrl within 2 % (V)
     - 0.86
     - 0.80
     - 0.92
   * - leak_na, en low, every switch state
     - 0.094
     - 0.90
     - 0.19
   * - preset_error_mv
     - 2.07
     - 6.34
     - 1.65
   * - replica_pm_deg, worst of 0.35, 0.575, 0.80 V
     - 87.9
     - 87.2
     - 90.5
   * - Replica loop unity gain (MHz)
     - 4.5 to 5.6
     - 2.5 to 3.2
     - 8.0 to 9.6
   * - Charge a cycle in phase at 0.35, 0.45, 0.575, 0.70, 0.80 V (fC)
     - −0.35, −1.06, −0.05, 0.38, 0.28
     - −0.28, −0.30, +0.01, −0.39, −3.26
     - 0.51, −1.61, −0.37, 0.72, 1.13
   * - charge_in_phase_ps (worst charge over the bench's Icp)
     - 3.84
     - 15.2
     - 4.65
   * - Filter R, C1, C2
     - 7.91 kΩ, 28.1 pF, 0.376 pF
     - 8.86 kΩ, 30.9 pF, 0.413 pF
     - 7.06 kΩ, 25.3 pF, 0.340 pF

The replica loop's gain is taken from the closed loop as rmid/(vctrl − rmid), which assumes that the
amplifier responds to the difference of its inputs alone. The charge in phase is measured with ref and fb
from identical drivers (a pulse source with 30 ps edges behind 200 Ω of rppd, each node also loading an
inverter) through the present ``pfd`` cell with the wide-pulse detector on its outputs, with vctrl held by a source, over cycles 4 to 7 between
mid-cycle points. It is divided by the Icp of the same run (275, 214 and 347 µA, since the bench's bias
resistor gives 27.3, 22.6 and 33.2 µA into ibias). Each detector's en rises at 0.5 ns, before the
first input edge. The bench takes 5.3 to 5.7 CPU minutes a corner.

The row ``pump_phase_charge`` (3 ps) is not met. The charge is within 1.1 fC at typical and 1.6 fC at
fast over the whole window, but at slow it falls to −3.3 fC at 0.80 V, where the supply is 1.14 V and
the dn switch has little gate drive left above vctrl. With ref and fb from identical drivers the pump
gives −0.05, +0.01 and −0.37 fC at 0.575 V (this bench), and with fb from a TSPC stage the row
``pfd_zero`` reads +0.39, +0.22 and +1.01 ps (section 4.1), both with the wide-pulse detector on the
PFD's outputs and the dn pull-down at 0.75 µm.

In the earlier driver arrangement the up main gate was one stage from up and the dn main gate two
stages from dn, behind the dn steering gate. The sink therefore turned on break-before-make, and the
charge at 0.575 V moved by about 11 fC when one series pull-down of the up NAND was widened from 2 to
4 µm (typical). With the weak main-gate drivers of that arrangement the charge also varied by about
3 fC across the window at typical. Sharp main-gate edges bring that variation to 0.5 fC at typical in
side decks of one detector and pump at 0.35, 0.575 and 0.80 V (the bench's five points spread 1.3 fC). The trim remains steep, since the
NOR pull-down at 0.7, 0.75 and 0.8 µm gives −0.2, +0.8 and +1.7 fC at 0.575 V (typical, same side
decks). Wider up switches and their twins lift the slow corner at 0.80 V (16 µm with a 4/2 µm up
steering inverter gives −0.9 fC there) but raise typical at 0.80 V to +2.6 fC in the same side decks,
so they were not taken.

The pump's enable is measured by the bench ``enable_kick`` (``bench/enable_kick.sp``). Three detector
and pump sets, each driving its own ``lf`` and the oscillator's varactor node (330 Ω of rppd and 1.0 pF of
MIM, as in ``vco``), start with vctrl at 0.40, 0.575 and 0.75 V and preset low. ref and fb are in phase,
each from a pulse source through 100 Ω with 30 ps edges, and pump_en comes through 1 kΩ with 50 ps
edges. pump_en rises at 39 ns, falls at 79 ns and rises again at 119 ns, each time half a reference
cycle after a ref edge. A move is the mean of vctrl over the second whole reference cycle after the
rise less its mean over the cycle before. The row ``pump_enable_kick`` (at most 5 mV) takes the worst
of both rises and all three levels. Each PFD carries the wide-pulse detector on its outputs, as in the
core. The results are given in the following table (bench ``enable_kick``, schematic, dn pull-down at
0.75 µm, CI run of commit eefc7e5).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - kick_mv, worst move (row at most 5 mV)
     - 0.92
     - 0.71
     - 1.20
   * - First enable at 0.40, 0.575, 0.75 V (mV)
     - −0.70, +0.16, +0.67
     - +0.41, +0.71, +0.05
     - −1.18, −0.41, +0.78
   * - Return from the 40 ns hold at 0.40, 0.575, 0.75 V (mV)
     - −0.92, −0.06, +0.29
     - −0.33, +0.09, −0.71
     - −1.20, −0.38, +0.73
   * - release_mv, preset falling as pump_en rises, vctrl at vmid
     - −47.9
     - −43.5
     - −49.0

The same bench on the cell before this change read −55.6, −39.8 and −29.9 mV on the first enable at
0.40, 0.575 and 0.75 V (typical). What remains is the in-phase charge of each cycle, which sets a
mean of about R·Q/T across the filter's resistor. The last row is printed beside the row and does not
gate. It is the cold start's release, when preset falls on the same clock edge as pump_en rises and
both legs start at once. The loop then acquires from a vctrl about 45 mV below vmid.

4.1 Phase detector
------------------

``xschem/pfd.sch`` is the NAND-based tri-state PFD (ports ``ref fb en up upb dn dnb vdd vss``, 56
MOSFETs). Each input passes an identical two-inverter buffer (``ref_buf``, ``fb_buf``, where the loop
measures). The first inverter's output clocks a flip-flop of four NAND2 gates with D tied high:
``c = !(ckb·upb)``, ``upb = !(c·b)``, ``b = !(d·c)``, ``d = !(rb·b·en)``; ``upb`` falls on the input's
rising edge and stays low, whatever the input does, until reset, and ``b`` holds the flip-flop disarmed
until the input has been low again. ``up`` is an inverter on ``upb``. The reset NAND4 takes ``b`` and
``c`` of both flip-flops (both set) and drives ``rb``; en low forces ``d`` high, so both outputs are held
low without an initial condition, and releasing en with an input high gives no pulse (the flip-flop is
disarmed). An exhaustive search of NAND networks (fan-in up to 3, with random gate delays) found no
flip-flop of this kind with three gates, and none with four that is clocked by the rising input itself;
this is why the first inverter's output clocks it and why the cell needs more than 44 MOSFETs.

The bench ``pfd`` (``bench/pfd.sp``) has two parts. Part 1 drives three detectors, each loaded by a
``cp``, from pulse sources behind 100 Ω with 30 ps edges: in phase, ref 200 ps ahead and ref 200 ps
behind. Part 2 drives three detectors, each with its ``cp`` and vctrl held at 0.575 V by a source, with
fb from a ``tspc_div2`` stage clocked at 500 MHz behind 100 Ω and ref from a pulse source behind 100 Ω
(30 ps edges). A first run finds fb_buf's edge, and a second run places ref 20 ps ahead, level and
20 ps behind, measured between ``ref_buf`` and ``fb_buf``. The charge is taken over the third and
fourth reference cycles (9 to 17 ns), and a least-squares line through the three points gives the zero
crossing. The bench takes 4.3 to 4.6 CPU minutes a corner. The charge in phase at other vctrl is the
pump bench's.

.. list-table::
   :header-rows: 1

   * - Figure (bench ``pfd``, schematic, CI run of commit eefc7e5)
     - typical
     - slow
     - fast
   * - reset_ps: rb low in phase, row ``pfd_reset`` (80 to 150 ps)
     - 159.2
     - 227.3
     - 114.2
   * - min_up_ps, min_dn_ps: output pulses in phase, into the pump and detector
     - 290.5, 290.3
     - 413.4, 412.7
     - 213.7, 213.0
   * - lead_up_ps, lead_dn_ps: ref 200 ps ahead
     - 474.8, 270.6
     - 591.8, 387.1
     - 402.6, 198.6
   * - lag_up_ps, lag_dn_ps: ref 200 ps behind
     - 263.2, 464.2
     - 376.2, 576.7
     - 193.5, 393.9
   * - updn_balance_ps: up minus dn in phase, over vdd
     - −1.90
     - −2.16
     - −0.49
   * - pfd_power_mw, in phase, pump loads (budget 0.3 mW)
     - 0.146
     - 0.130
     - 0.164
   * - en_glitch_mv: largest up or dn from 0 to 4.9 ns, en low until 2.5 ns
     - 138
     - 121
     - 187

In an earlier run, with the pump before its quiet enable, the largest en_glitch_mv value (381 mV at
typical) fell at 1.2 ns, when both inputs rise while en is still low, and not at
the release of en. While en is low ``d`` is high, so the input's rising edge sets ``c`` one gate
before ``b`` falls, and ``upb`` dips for that gate delay. The pump of the bench has en high
throughout. The figure is a maximum over the whole interval, so it does not show the output after the
release of en on its own.

The zero-charge sweep (part 2, fb from the TSPC stage, vctrl 0.575 V) is linear over ±20 ps:

.. list-table::
   :header-rows: 1

   * - Figure (bench ``pfd``, schematic, vctrl 0.575 V, CI run of commit eefc7e5)
     - typical
     - slow
     - fast
   * - zero_offset_ps: fb_buf − ref_buf at zero charge, row ``pfd_zero`` (±5 ps)
     - +0.39
     - +0.22
     - +1.01
   * - input_zero_offset_ps: the same at the cell's own inputs
     - −12.1
     - −20.2
     - −5.3
   * - q_1_fc: charge a cycle with ref and fb level at the buffered nets
     - −0.12
     - −0.06
     - −0.38
   * - slope_fc_ps (Icp is 0.25 fC/ps)
     - 0.276
     - 0.210
     - 0.350
   * - fit_residual_fc: largest distance of a point from the line
     - 0.016
     - 0.008
     - 0.029

The zero at the buffered nets and the zero at the cell's inputs differ by 12.5 ps at typical because
fb arrives from the TSPC stage with a slower edge than ref. The flip-flops are clocked by the first
inverter's output, and the second inverter, whose output is ``fb_buf``, turns the slower edge into a
later crossing. The dn pull-down of the pump is trimmed so that the zero at the buffered nets sits
near 0 ps with the TSPC edge and the wide-pulse detector in place (section 4 and the failures
document, section 3).

Before the output stage was strengthened (A gate 3/2 µm, output inverters 3/1.5 µm) the outputs did not
reach full swing in phase (up peaked at 1.01 V), the pump's charge slope was 0.88 fC/ps (3.5 times Icp)
and the TSPC bench put the zero crossing at +11.5, +11.8 and +9.0 ps at the buffered nets (−1.0, −8.6
and +2.7 ps at the cell's own inputs, the difference being the buffers' response to the TSPC's slower
edge).

The reset loop is three gates (``d`` rising, ``b`` falling, the NAND4 rising), and in this kit those
three edges take 1.43 times longer at slow and 0.72 times as long at fast as at typical, a spread of 2.0
against the 1.88 that 80 to 150 ps allows. No sizing of the three gates was found that puts both
extremes inside the window (40 random sizings: the best loops were 132 to 140 ps at typical with 190 to
200 ps at slow and 94 to 100 ps at fast), and a series rppd in the loop lowers the spread to about 1.6
only by making the loop longer (190 ps at typical). The row ``pfd_reset`` therefore stays open.

The filter's R, C1 and C2 (bench ``lf``, admittance at 1 kHz and 100 MHz) follow the kit's rppd and MIM
spreads. Because the bias block sets Icp from its own rppd, Icp·R stays at 2.0 V, and the phase-domain loop
gain (``model/patiq/loopgain.py``, Kvco 270 to 460 MHz/V) keeps 3.6 to 6.6 MHz and at least 58° with R
within 15 % of 8 kΩ and C1 and C2 each within 20 % of nominal, in every combination. The rows
``filter_r``, ``filter_c1`` and ``filter_c2`` hold the filter inside that box. Taken one at a time, C1 below 15.5 pF or C2
above 2.5 pF takes the margin under 55°.

4.2 Wide-pulse detector
-----------------------

``xschem/phase_wide.sch`` (ports ``upb dnb phase_wide vdd vss``, 11 MOSFETs) raises ``phase_wide``
when an up or dn pulse outlasts a set width, and holds it high long enough for the logic's clk to see
it. It takes ``upb`` and ``dnb``, the two latch outputs of the PFD, so both sides get the same extra
load. While either is low, a 4 µm PMOS connects the node ``ramp`` (50 fF of MIM) to vdd through
R1 (rppd 0.5/9.5 µm, about 5 kΩ), and between pulses a series NMOS pair clears it. An inverter senses
``ramp`` near vdd/2, so the firing width follows R1·C1 and the inverter's trip as a fraction of vdd,
not a chain of gate delays. Its output turns on a 4 µm PMOS that charges ``hold`` (0.2 pF), which
bleeds to ground through R2 (rppd 0.5/365 µm, about 190 kΩ). Two inverters drive ``phase_wide``
from ``hold``. A pulse just over the width can give a flag of a few ns only, because C2 is then only
part charged. The next wider pulse gives the full hold.

The bench ``phase_wide`` (``bench/phase_wide.sp``) drives two PFDs, each loaded by its pump at 0.575 V
and by a detector, from pulse sources through 100 Ω with 30 ps edges. In the up set fb's period is
20 ps longer than ref's, so the up pulse grows by 20 ps a cycle from in phase, and the dn set does the
same with ref slow. Both stop after 45 cycles. fire_ps is the width (at vdd/2 on up or dn) of the
pulse during which ``phase_wide`` first rises, silent_ps the width of the pulse before it, and
inphase_ps the first pulse of the run. The results are given in the following table, with the worse
side in each row (bench ``phase_wide``, schematic, CI run of commit eefc7e5).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - fire_ps, up and dn (row at most 900 ps)
     - 635, 664
     - 813, 855
     - 503, 534
   * - silent_ps, up and dn
     - 615, 644
     - 792, 835
     - 483, 514
   * - inphase_ps
     - 291
     - 413
     - 214
   * - margin_ps, silent_ps less inphase_ps (row at least 150 ps)
     - 324
     - 379
     - 269
   * - hold_ns after the last pulse (row at least 18 ns)
     - 29.2
     - 35.7
     - 23.5

The firing width spreads 1.6 times from fast to slow, against 1.49 for R1·C1 alone, because the kit's
rppd and MIM both move ±10 % with the corner and the sense inverter's trip and the switches follow the
transistors. The dn side fires 30 to 40 ps later than the up side, and the cause was not traced. With R1 at 11 µm the slow corner fired
at 927 ps (dn), over the row. The logic samples ``phase_wide`` through two flip-flops on clk, so any
hold over one clk cycle of 16 ns is seen. The plant of the logic bench models the detector at 700 ps
with a 20 ns hold.

5 Reference and bias
====================

The figures are from the benches ``bandgap`` and ``bias`` (``signoff sim signoff/patiq.toml BENCH --corner
typical,slow,fast``, schematic) with the kick device M14 at 5 µm. The rows of bias currents were not
updated from those runs. vbg moved by at most 0.15 mV at these corners when M14 went from 0.5 to 5 µm.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - vbg at 1.08 V
     - 0.6006 V
     - 0.5977 V
     - 0.6052 V
   * - vbg at the corner's vdd
     - 0.5992 V
     - 0.5980 V
     - 0.6002 V
   * - Start-up (from the start of a 1 µs ramp)
     - 1.005 µs
     - 1.015 µs
     - 1.000 µs
   * - ibias_cp at code 4
     - 25.19 µA
     - 22.37 µA
     - 28.34 µA
   * - ibias_vco, ibias_cml
     - 100.75, 99.82 µA
     - 89.50, 88.71 µA
     - 113.38, 112.28 µA
   * - vlo, vmid, vhi
     - 0.410, 0.575, 0.740 V
     - 0.409, 0.573, 0.738 V
     - 0.411, 0.576, 0.742 V
   * - vmid_error_mv over 1.14, 1.2 and 1.26 V
     - −0.25 to 0.07
     - −1.60 to 0.23
     - 1.18 to 3.17

The bias currents follow the rppd corner by about ±11 %, which holds Icp·R. vlo, vmid and vhi come from
6.25 µA of the same V/R current in an rppd string to ground, so each is vbg times a resistor ratio and
none follows vdd. They must not, because the pump's window of 0.35 to 0.80 V is referred to ground, and
the varactors are biased from a replica referred to the same bandgap level, so vdd no longer enters the
tuning curve. vmid sits at the window's centre and vlo and vhi 165 mV either side of it at every supply
(bench ``bias`` with ``--at vdd=1.14,1.26``). vamp hangs 130 kΩ below a follower like the peak detector's
(0.9/1.5 µm on 62 kΩ, gate at vdd, where the tank's common mode sits), pulled down by a 1.35 µA sink and
raised about 34 mV a code by the amplitude DAC's legs. The follower's level moves over the corners as the
detector's level at rest does. At code 8 vamp lies 114, 121 and 128 mV above the detector's rest level at
fast, typical and slow, where the string from vdd gave 53, 86 and 116 mV, so the swing that the trim
aims at is 0.92, 1.02 and 1.21 V in place of 0.59, 0.83 and 1.13 V (bench ``model``). The follower is wider than the detector's devices, which
leaves about a fifth of that spread, so slow still trims to the most swing and its tail code stays apart
from typical's. The amplitude DAC's two smallest legs are PMOS copies from vdd switched onto vamp by
NMOS devices, as the larger legs are, so no code pin carries analog current. The bandgap's start-up pull-up is a weak PMOS from vdd. The kick device that pulls pg low (M14) is 5 µm long,
because at 0.5 µm its leakage out of pg (38 nA at ff and 125 °C) set the bandgap amplifier's offset,
which R3/R1 carries onto vbg 4.4 times, and raised vbg by about 4 mV there. en only opens the kick
path, so the start-up works with en tied to vdd and a disabled cell draws no current.

6 Comparators
=============

The core holds two comparator cells. ``comp`` decides the amplitude bit (vpk against vamp), and
``wcomp`` decides the two window bits (vlo against vctrl, vctrl against vhi). Both evaluate on the rising
edge of their own clk. The core feeds them the complement of the 62.5 MHz logic clock, so they decide on
the falling edge of the logic clock and are read on the next rising edge. Each output is high when inp
is above inm.

6.1 Amplitude comparator
------------------------

The comparator ``comp`` is an NMOS pair of 8/1 µm on a static rppd tail of about 20 kΩ, loaded by a PMOS
latch whose two nodes are held at vdd by clocked PMOS devices while clk is low. When clk rises the reset
lets go, the pair discharges the two nodes at rates set by its inputs, and the latch regenerates. Two NAND
gates form an SR latch that keeps out through the reset half cycle, so out changes only when a decision
differs from the last one.

Because the tail is static, the pair's sources stay near their level in reset, and most of the kick comes
from the pair's gate charge as one side falls into triode. Each input passes through an rppd of about
200 kΩ into 1 pF of MIM (200 ns). The kick charge moves between the gates and these capacitors, and only
a small part reaches the driving node before the reset returns it. The cell has 14 MOSFETs.

The offset is the mean of the two thresholds on a ramp of 0.67 mV a decision, up and then down, at three
common modes that follow the supply (0.35, 0.575 and 0.80 V at 1.2 V). They span vpk and vamp. The
figures below come from the bench ``comp`` (12 mismatch samples a corner).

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
   * - Decision within 0.67 mV of the threshold, worst of the three common modes
     - 6.83 ns
     - 7.94 ns
     - 4.48 ns
   * - Supply power of one comparator
     - 16.3 µW
     - 12.6 µW
     - 22.4 µW

The input filters delay the comparator's view of its inputs by 200 ns (about 240 ns at slow, with the
high-resistance and high-capacitance corners). On the ramp the up and down thresholds therefore differ by
19 to 28 mV. About 13 to 20 mV of that is the filter's lag in both directions, and the remaining 5 to 8 mV
is hysteresis from the part of the kick that stays on the filter capacitors. The logic's amplitude trim
reads amp_hi 0.48 µs after each code change, so at slow about 14 % of a step in vpk is still on its way
when the bit is decided. Within one ramp step (0.67 mV) of the threshold the latch regenerates slowly,
and at slow the decision comes 7.9 ns after the clock edge, close to the 8 ns after which the logic reads
it.

With the slow process at −40 °C and 1.14 V, ``comp`` never trips at vdd − 0.85 V (0.29 V), and an own run
of the same deck trips at 0.38 V but not at 0.35 or 0.36 V. The pair then runs far below its threshold and
discharges the latch nodes too slowly. vpk sits 0.46 to 0.62 V below vdd for 0.25 to 0.70 V of swing
(section 2.3), which is above 0.52 V at 1.14 V, so the amplitude comparator keeps this cell. The window
comparators have their own (section 6.2).

6.2 Window comparator
---------------------

The window comparator ``wcomp`` puts a static rail-to-rail preamplifier ahead of the latch of ``comp``.
An NMOS pair of 8/2 µm on an rppd tail of about 38 kΩ covers the top of the window, and a PMOS pair of
16/2 µm in its own well on an rppd tail of about 24 kΩ covers the bottom. Each tail fades its pair out
where the other takes over (the NMOS pair roughly below 0.45 V, the PMOS pair roughly above 0.6 V), so the
pair currents need no bias circuit. The PMOS pair's drain currents are folded by NMOS mirrors of 2/4 µm
onto the same two rppd loads of about 50 kΩ to vdd as the NMOS pair's, so both pairs drive the loads in
the same sense and at the same common mode. The loads sit at 0.69 to 0.95 V, 0.2 to 0.45 V below vdd,
where the latch's NMOS pair is fast at every corner. The preamplifier's differential gain is 3.7 to 7.1 from 0.30 to 0.85 V of
input common mode over the three corners and the crossing slow_cold (own small-signal runs of the
schematic cell). Each load carries 1 pF of MIM, which returns the latch's kick at 62.5 MHz before it
reaches the pairs, and the latch sits behind the same 200 ns input filters as in ``comp``. The cell has
22 MOSFETs.

vctrl therefore sees only the gates of one NMOS and one PMOS device per comparator. The pairs are static,
so the input is a capacitance with no clocked charge on it, and no pole of the comparators lies near the
loop's crossover (``blocks.vctrl_load``, section 6.3).

A PMOS source follower on each input, shifting vctrl and the threshold up into the latch's good range,
was tried first and not kept. Its source-gate drop is 0.45 to 0.62 V at 2 to 10 µA over the corners (own
DC runs of 40/1 µm and 10/2 µm followers), which puts vhi (0.74 V) at 1.19 to 1.36 V, above a 1.14 V
supply. A single PMOS pair fails at the top of the window for the same reason, and a single NMOS pair at
the bottom, which is the fault of ``comp``.

The offset is measured as in section 6.1, on a ramp of 1.07 mV a decision at 0.35, 0.575 and 0.80 V. vlo,
vmid and vhi come from the bandgap (section 5), so these common modes do not follow the supply. The ramp
spans ±40 mV because the thresholds lie 17 to 25 mV either side of the true one, of which 13 mV is the
filter's lag at this ramp rate. The bench ``window`` puts the two window comparators on vlo at 0.41 V and
vhi at 0.74 V, as in the core, and steps vctrl through 0.30, 0.35, 0.385, 0.435, 0.575, 0.715, 0.765,
0.80, 0.85 and back to 0.30 V, 40 clock cycles a level. It counts the outputs that are wrong at the
logic's last read of each level. The kickback bench puts the two window comparators on the ``lf`` cell
with the varactor node's rppd and MIM, as in the core, with vctrl at 0.575 V, and takes the last whole
clock cycle after 1 µs of settling. The figures below come from the benches ``wcomp`` (12 mismatch
samples a corner), ``window`` and ``comp_kick``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Offset with no mismatch at 0.35, 0.575 and 0.80 V
     - 0.50, 0.52, 0.52 mV
     - 0.52, 0.89, 0.41 mV
     - 0.51, 0.03, 0.01 mV
   * - Offset, mean and three sigma, 0.35 V
     - −0.28 ± 4.3 mV
     - 0.11 ± 4.2 mV
     - −0.62 ± 4.6 mV
   * - Offset, mean and three sigma, 0.575 V
     - −0.05 ± 4.4 mV
     - 0.14 ± 4.5 mV
     - −0.13 ± 4.3 mV
   * - Offset, mean and three sigma, 0.80 V
     - 0.25 ± 3.9 mV
     - 0.19 ± 4.6 mV
     - 0.08 ± 3.4 mV
   * - Decision within 1.07 mV of the threshold, worst common mode, no mismatch
     - 2.67 ns
     - 7.24 ns
     - 2.39 ns
   * - The same, worst of the 12 mismatch samples
     - 3.51 ns
     - 8.17 ns
     - 2.84 ns
   * - Supply power of one comparator (bench ``wcomp``)
     - 56.7 µW
     - 44.9 µW
     - 74.3 µW
   * - Wrong outputs over the ten vctrl levels (bench ``window``)
     - 0
     - 0
     - 0
   * - Supply power of both window comparators (bench ``window``)
     - 133.9 µW
     - 104.2 µW
     - 176.0 µW
   * - Peak charge drawn from vctrl in a cycle (``kick_fc``)
     - 0.0028 fC
     - 0.0019 fC
     - 0.0060 fC
   * - Largest area of the vctrl excursion in a cycle (``kick_mvns``)
     - 0.015 mV·ns
     - 0.010 mV·ns
     - 0.035 mV·ns
   * - Net charge from vctrl over the cycle
     - −0.0004 fC
     - −0.0002 fC
     - −0.0007 fC

The kick pulse on vctrl lasts a clock half cycle at 62.5 MHz, far outside the loop's bandwidth, so the
oscillator's phase follows its area. A sideband at the 4 GHz output is about Kvco times that area, and
2 mV·ns at 460 MHz/V gives −61 dBc, which is the limit of the row ``comp_kick_area``. The row
``comp_kick_charge`` holds the peak charge under 0.5 fC, below the 0.75 fC (3 ps of Icp) that the pump may
leave in a reference cycle. With ``comp`` as the window comparator the figures were 0.23, 0.15 and
0.34 fC and 1.10, 0.65 and 1.87 mV·ns at typical, slow and fast. The first cut of that comparator, a
StrongARM with a clocked tail, drew 29.2 fC in a cycle and gave 110 mV·ns (typical, own run with Gear
integration), a sideband near −26 dBc.

The offset figures with no mismatch come from the same bench with ``--samples 0``. Within one ramp step
of the threshold the latch regenerates slowly, and at slow the worst sample decides 8.17 ns after the
clock edge, just past the 8 ns after which the logic reads it (``comp`` gives 7.94 ns). An input
that close to vlo or vhi can then leave the previous output in place for one more clock cycle. The
comparators of the amplitude and window bits together draw 150 µW at typical and 198 µW at fast, within
the 0.5 mW that the architecture gives them.

The crossing slow_cold (ss, 1.26 V, −40 °C, rppd and MIM at wcs), where ``comp`` fails, was run with
``signoff sim crossings/crossings.toml BENCH --corner slow_cold -j 1 --samples 0``. The bench ``window``
reads no wrong output over vctrl from 0.30 to 0.85 V (130 µW for both comparators), and the bench
``wcomp`` gives offsets of 0.53, 0.53 and 1.03 mV at 0.35, 0.575 and 0.80 V with a decision of 2.71 ns.
With ``--at vdd=1.14`` added, the case of ``comp``'s failure, ``window`` again reads no wrong output and
``wcomp`` gives 0.52, −0.07 and −0.05 mV with a decision of 5.66 ns. The bench ``comp_kick`` gives
0.0020 fC and 0.010 mV·ns at slow_cold and 0.0075 fC and 0.042 mV·ns at fast_hot. The ``comp_kick`` rows
of the table in section 7.1 are from the earlier design with ``comp`` on vctrl.

6.3 Load on vctrl
-----------------

``blocks.vctrl_load`` drives the vctrl input of the two window comparators alone with an AC source,
their clock held low, and reads the branch as a series R and C from the admittance at 30 kHz and 3 MHz.
The bench ``gain`` reads 2.9 kΩ and 0.352 pF at the typical lock point (vctrl 0.567 V), a pole at
156 MHz, more than a decade above the loop's crossover. With ``comp`` on vctrl the branch was 93.6 kΩ and
2.12 pF (bench ``loop`` in the CI run of commit f958552), a pole at 0.80 MHz. That branch damped the
loop, and the pump trim and the filter's R were centred with it in place. Without it the model's
bandwidth at the lock point was 7.228 MHz with a margin of 55.57° (bench ``gain``, typical, before
the re-centre), against 6.777 MHz in the same CI run. The filter and the mid trim code were therefore
re-centred (phase-domain model, section 3), and the bench ``gain`` now reads 6.765 MHz and 57.03° at
typical, 5.734 MHz and 56.07° at slow and 6.686 MHz and 57.80° at fast.

7 Corner crossings
==================

The sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high
supply, and the kit's rppd, MIM and bipolar spreads go with the devices. Each block's shortest bench is
also run once at four crossings of those ranges, outside CI. The crossings are corners of the
configuration ``crossings/crossings.toml``, which includes ``signoff/patiq.toml`` and so uses the
sign-off's own benches, cells and rows. Each crossing changes one side of a sign-off corner, as given in
the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - rppd and MIM
     - HBT
     - Differs from
   * - slow_cold
     - ss
     - 1.26 V
     - −40 °C
     - wcs
     - wcs
     - slow, in supply and temperature
   * - fast_hot
     - ff
     - 1.14 V
     - 125 °C
     - bcs
     - bcs
     - fast, in supply and temperature
   * - fast_wcs
     - ff
     - 1.26 V
     - −40 °C
     - wcs
     - bcs
     - fast, in rppd and MIM
   * - slow_bcs
     - ss
     - 1.14 V
     - 125 °C
     - bcs
     - wcs
     - slow, in rppd and MIM

The passive crossings keep the supply and temperature of the sign-off corner whose devices they share, so
that the passives are the only change from it. The bipolar spread follows the devices in every crossing.
The header of each generated deck (``run.sp`` in the run folder) carries the crossing's process, rppd,
MIM and HBT libraries, supply and temperature.

``make crossings`` runs every bench once at each crossing with ``signoff sim crossings/crossings.toml
BENCH --corner CROSSING --samples 0 -j 1`` and then writes the table of section 7.1. A row with its own
``at`` keeps it (``bandgap_low_supply`` at 1.08 V, the bias rows at 1.14, 1.2 and 1.26 V), with the
crossing's devices, passives and temperature. ``--samples 0`` leaves out the comparator's mismatch rows,
so ``comp`` shows its offsets and decision time without mismatch and no comparator row is judged there.
``BENCHES="cp pfd"`` reruns some benches and keeps the last runs of the others. The oscillator's bench
is ``technique`` (about 3 CPU minutes a crossing), because the bench ``vco`` runs the whole tuning
search and is given 20 minutes a corner. The whole sweep took 125.6 CPU minutes, of which ``phase_wide``
took 44, ``cp`` 26, ``pfd`` 21, ``technique`` 13 and ``enable_kick`` 12. Note that ``technique`` runs two
simulations at once.

7.1 Results
-----------

The following table is written by ``python3 -m patiq_bench.crossings table`` from the runs in
``build/crossings``. A run that exits non-zero or prints no figure is shown as a failure. The run column
gives the date of the run, the last commit of ``xschem/`` at that time (marked + when the schematics had
uncommitted changes) and the CPU time.

The table holds one sweep of every bench at every crossing on the design of commit f5cf1ed, whose last
schematic change is commit d1e7db7 (the divider's final sizes), run on 24 December 2026 with three or four
benches at a time on a machine shared with other runs. It took 125.6 CPU minutes.

.. crossings table begin

.. This table is generated by bench/patiq_bench/crossings.py from the runs in
   build/crossings. Do not edit it by hand.

.. list-table::
   :header-rows: 1
   :widths: 10 10 48 14 18

   * - Bench
     - Crossing
     - Rows, or figures where the bench has none
     - Result
     - Run (UTC, schematic, CPU)
   * - ``bandgap``
     - slow_cold
     - bandgap_low_supply (vdd=1.08) 0.5986 V; bandgap_start 1.003 us
     - rows met
     - 2026-12-24 02:41, d1e7db7, 5 s
   * - ``bandgap``
     - fast_hot
     - bandgap_low_supply (vdd=1.08) 0.6042 V; bandgap_start 1.006 us
     - rows met
     - 2026-12-24 02:41, d1e7db7, 5 s
   * - ``bandgap``
     - fast_wcs
     - bandgap_low_supply (vdd=1.08) 0.6048 V; bandgap_start 1.003 us
     - rows met
     - 2026-12-24 02:42, d1e7db7, 5 s
   * - ``bandgap``
     - slow_bcs
     - bandgap_low_supply (vdd=1.08) 0.6003 V; bandgap_start 1.005 us
     - rows met
     - 2026-12-24 02:42, d1e7db7, 4 s
   * - ``bias``
     - slow_cold
     - vmid_centre (vdd=1.26) -2.216 mV; window_symmetry (vdd=1.14) 8.601e-05 mV
     - rows met
     - 2026-12-24 02:42, d1e7db7, 15 s
   * - ``bias``
     - fast_hot
     - vmid_centre (vdd=1.26) 8.269 mV (missed); window_symmetry (vdd=1.26) 8.87e-05 mV
     - fails: missed vmid_centre
     - 2026-12-24 02:42, d1e7db7, 12 s
   * - ``bias``
     - fast_wcs
     - vmid_centre (vdd=1.14) 1.4 mV; window_symmetry (vdd=1.14) 8.663e-05 mV
     - rows met
     - 2026-12-24 02:42, d1e7db7, 14 s
   * - ``bias``
     - slow_bcs
     - vmid_centre (vdd=1.26) 2.672 mV; window_symmetry (vdd=1.26) 8.701e-05 mV
     - rows met
     - 2026-12-24 02:42, d1e7db7, 12 s
   * - ``lf``
     - slow_cold
     - filter_r 8.922 kOhm; filter_c1 29.73 pF; filter_c2 0.4129 pF
     - rows met
     - 2026-12-24 02:43, d1e7db7, 1 s
   * - ``lf``
     - fast_hot
     - filter_r 7.523 kOhm; filter_c1 24.35 pF; filter_c2 0.3399 pF
     - rows met
     - 2026-12-24 02:43, d1e7db7, 1 s
   * - ``lf``
     - fast_wcs
     - filter_r 8.922 kOhm; filter_c1 29.73 pF; filter_c2 0.4129 pF
     - rows met
     - 2026-12-24 02:43, d1e7db7, 1 s
   * - ``lf``
     - slow_bcs
     - filter_r 7.523 kOhm; filter_c1 24.35 pF; filter_c2 0.3399 pF
     - rows met
     - 2026-12-24 02:43, d1e7db7, 1 s
   * - ``vco_node``
     - slow_cold
     - varactor_pole 355.6 MHz; tail_filter 33.11 kHz; tail_bypass_settle 0.2811 us; varactor_bias_settle 0.9442 us
     - rows met
     - 2026-12-24 02:32, d1e7db7, 4 s
   * - ``vco_node``
     - fast_hot
     - varactor_pole 495.6 MHz; tail_filter 43.54 kHz; tail_bypass_settle 0.1847 us; varactor_bias_settle 0.5931 us
     - rows met
     - 2026-12-24 02:32, d1e7db7, 3 s
   * - ``vco_node``
     - fast_wcs
     - varactor_pole 347.2 MHz; tail_filter 32.53 kHz; tail_bypass_settle 0.1645 us; varactor_bias_settle 0.711 us
     - rows met
     - 2026-12-24 02:32, d1e7db7, 4 s
   * - ``vco_node``
     - slow_bcs
     - varactor_pole 516.3 MHz; tail_filter 44.32 kHz; tail_bypass_settle 0.3228 us; varactor_bias_settle 0.7906 us
     - rows met
     - 2026-12-24 02:32, d1e7db7, 4 s
   * - ``tspc``
     - slow_cold
     - tspc_toggle 2 (at least 1.99, at most 2.01); tspc_toggle_low 2 (at least 1.99, at most 2.01); tspc_toggle_high 2 (at least 1.99, at most 2.01); tspc_power 0.1807 mW
     - rows met
     - 2026-12-24 02:43, d1e7db7, 25 s
   * - ``tspc``
     - fast_hot
     - tspc_toggle 2 (at least 1.99, at most 2.01); tspc_toggle_low 2 (at least 1.99, at most 2.01); tspc_toggle_high 2 (at least 1.99, at most 2.01); tspc_power 0.1516 mW
     - rows met
     - 2026-12-24 02:43, d1e7db7, 24 s
   * - ``tspc``
     - fast_wcs
     - tspc_toggle 2 (at least 1.99, at most 2.01); tspc_toggle_low 2 (at least 1.99, at most 2.01); tspc_toggle_high 2 (at least 1.99, at most 2.01); tspc_power 0.1876 mW
     - rows met
     - 2026-12-24 02:43, d1e7db7, 27 s
   * - ``tspc``
     - slow_bcs
     - tspc_toggle 2 (at least 1.99, at most 2.01); tspc_toggle_low 2 (at least 1.99, at most 2.01); tspc_toggle_high 2 (at least 1.99, at most 2.01); tspc_power 0.1432 mW
     - rows met
     - 2026-12-24 02:44, d1e7db7, 25 s
   * - ``div2``
     - slow_cold
     - ratio_7g0 2; ratio_8g0 2; ratio_8g8 2; fb_mhz 249.7; div_ma 3.522; swing_v 0.4895
     - figures only
     - 2026-12-24 02:32, d1e7db7, 21 s
   * - ``div2``
     - fast_hot
     - ratio_7g0 1.992; ratio_8g0 1.998; ratio_8g8 1.998; fb_mhz 250; div_ma 3.686; swing_v 0.23
     - figures only
     - 2026-12-24 02:32, d1e7db7, 19 s
   * - ``div2``
     - fast_wcs
     - ratio_7g0 2; ratio_8g0 2; ratio_8g8 1.999; fb_mhz 250; div_ma 4.228; swing_v 0.5654
     - figures only
     - 2026-12-24 02:33, d1e7db7, 20 s
   * - ``div2``
     - slow_bcs
     - none
     - fails: the measure fb1, fb2 found nothing, and other figures rest on it; no figure printed
     - 2026-12-24 02:33, d1e7db7, 19 s
   * - ``buffer``
     - slow_cold
     - duty_i_pct 51.28; duty_q_pct 52.42; swing_v 1.322; delay_ps 150.1
     - figures only
     - 2026-12-24 02:33, d1e7db7, 11 s
   * - ``buffer``
     - fast_hot
     - duty_i_pct 49.16; duty_q_pct 49.14; swing_v 1.155; delay_ps 131.2
     - figures only
     - 2026-12-24 02:34, d1e7db7, 8 s
   * - ``buffer``
     - fast_wcs
     - duty_i_pct 50.91; duty_q_pct 49.11; swing_v 1.342; delay_ps 102.4
     - figures only
     - 2026-12-24 02:34, d1e7db7, 9 s
   * - ``buffer``
     - slow_bcs
     - none
     - fails: the measure ri1, fi1, ri2, rq1, fq1 and 4 more found nothing, and other figures rest on it; no figure printed
     - 2026-12-24 02:34, d1e7db7, 8 s
   * - ``comp_kick``
     - slow_cold
     - comp_kick_charge 0.1794 fC; comp_kick_area 0.8025 mV ns
     - rows met
     - 2026-12-24 02:43, d1e7db7, 25 s
   * - ``comp_kick``
     - fast_hot
     - comp_kick_charge 0.3011 fC; comp_kick_area 1.658 mV ns
     - rows met
     - 2026-12-24 02:44, d1e7db7, 26 s
   * - ``comp_kick``
     - fast_wcs
     - comp_kick_charge 0.2161 fC; comp_kick_area 0.9933 mV ns
     - rows met
     - 2026-12-24 02:44, d1e7db7, 24 s
   * - ``comp_kick``
     - slow_bcs
     - comp_kick_charge 0.2452 fC; comp_kick_area 1.327 mV ns
     - rows met
     - 2026-12-24 02:45, d1e7db7, 28 s
   * - ``comp``
     - slow_cold
     - offset_lo_mv 0.001365; offset_mid_mv 0.00988; offset_hi_mv -0.004945; decision_ns 7.705
     - figures only
     - 2026-12-24 02:45, d1e7db7, 54 s
   * - ``comp``
     - fast_hot
     - offset_lo_mv -8.75e-05; offset_mid_mv -0.000985; offset_hi_mv -0.003955; decision_ns 5.678
     - figures only
     - 2026-12-24 02:46, d1e7db7, 42 s
   * - ``comp``
     - fast_wcs
     - offset_lo_mv 0.3209; offset_mid_mv 0.3158; offset_hi_mv 0.005815; decision_ns 5.788
     - figures only
     - 2026-12-24 02:47, d1e7db7, 45 s
   * - ``comp``
     - slow_bcs
     - offset_lo_mv -0.001535; offset_mid_mv -0.0064; offset_hi_mv -0.706; decision_ns 7.866
     - figures only
     - 2026-12-24 02:47, d1e7db7, 36 s
   * - ``bank``
     - slow_cold
     - band_step 1.056 mean steps
     - rows met
     - 2026-12-24 02:34, d1e7db7, 3 s
   * - ``bank``
     - fast_hot
     - band_step 1.081 mean steps
     - rows met
     - 2026-12-24 02:34, d1e7db7, 4 s
   * - ``bank``
     - fast_wcs
     - band_step 1.055 mean steps
     - rows met
     - 2026-12-24 02:34, d1e7db7, 4 s
   * - ``bank``
     - slow_bcs
     - band_step 1.083 mean steps
     - rows met
     - 2026-12-24 02:34, d1e7db7, 4 s
   * - ``vco_peak``
     - slow_cold
     - peak_load 0.03275 %
     - rows met
     - 2026-12-24 02:32, d1e7db7, 4 s
   * - ``vco_peak``
     - fast_hot
     - peak_load 0.06671 %
     - rows met
     - 2026-12-24 02:32, d1e7db7, 2 s
   * - ``vco_peak``
     - fast_wcs
     - peak_load 0.05037 %
     - rows met
     - 2026-12-24 02:32, d1e7db7, 3 s
   * - ``vco_peak``
     - slow_bcs
     - peak_load 0.05392 %
     - rows met
     - 2026-12-24 02:32, d1e7db7, 2 s
   * - ``cp``
     - slow_cold
     - preset_vmid 3.676 mV; pump_match 0.01932 %; pump_current 241.6 uA; pump_phase_charge 8.877 ps (missed); pump_replica_margin 88.85 deg
     - fails: missed pump_phase_charge
     - 2026-12-24 02:02, d1e7db7, 6.3 min
   * - ``cp``
     - fast_hot
     - preset_vmid 1.187 mV; pump_match 0.1835 %; pump_current 258.6 uA; pump_phase_charge 21.1 ps (missed); pump_replica_margin 87.82 deg
     - fails: missed pump_phase_charge
     - 2026-12-24 02:09, d1e7db7, 5.9 min
   * - ``cp``
     - fast_wcs
     - preset_vmid 4.066 mV; pump_match 0.02892 %; pump_current 264 uA; pump_phase_charge 5.855 ps (missed); pump_replica_margin 93.67 deg
     - fails: missed pump_phase_charge
     - 2026-12-24 02:14, d1e7db7, 6.6 min
   * - ``cp``
     - slow_bcs
     - preset_vmid 4.094 mV; pump_match 0.249 %; pump_current 221.4 uA (missed); pump_phase_charge 19.17 ps (missed); pump_replica_margin 83.3 deg
     - fails: missed pump_current, pump_phase_charge
     - 2026-12-24 02:22, d1e7db7, 7.1 min
   * - ``enable_kick``
     - slow_cold
     - pump_enable_kick 1.393 mV
     - rows met
     - 2026-12-24 02:30, d1e7db7, 3.0 min
   * - ``enable_kick``
     - fast_hot
     - pump_enable_kick 1.691 mV
     - rows met
     - 2026-12-24 02:33, d1e7db7, 2.8 min
   * - ``enable_kick``
     - fast_wcs
     - pump_enable_kick 1.183 mV
     - rows met
     - 2026-12-24 02:36, d1e7db7, 2.8 min
   * - ``enable_kick``
     - slow_bcs
     - pump_enable_kick 1.411 mV
     - rows met
     - 2026-12-24 02:39, d1e7db7, 2.9 min
   * - ``technique``
     - slow_cold
     - tail_reach 1901 mV; tail_reserve 22 codes
     - rows met
     - 2026-12-24 02:25, d1e7db7, 3.3 min
   * - ``technique``
     - fast_hot
     - tail_reach 1696 mV; tail_reserve 22 codes
     - rows met
     - 2026-12-24 02:27, d1e7db7, 3.0 min
   * - ``technique``
     - fast_wcs
     - tail_reach 1844 mV; tail_reserve 22 codes
     - rows met
     - 2026-12-24 02:28, d1e7db7, 3.4 min
   * - ``technique``
     - slow_bcs
     - tail_reach 1663 mV; tail_reserve 20 codes
     - rows met
     - 2026-12-24 02:30, d1e7db7, 3.4 min
   * - ``pfd``
     - slow_cold
     - pfd_reset 173.4 ps (missed); pfd_zero -2.794 ps
     - fails: missed pfd_reset
     - 2026-12-24 02:02, d1e7db7, 5.1 min
   * - ``pfd``
     - fast_hot
     - pfd_reset 134.4 ps; pfd_zero 0.8062 ps
     - rows met
     - 2026-12-24 02:07, d1e7db7, 4.9 min
   * - ``pfd``
     - fast_wcs
     - pfd_reset 115.1 ps; pfd_zero -0.08693 ps
     - rows met
     - 2026-12-24 02:12, d1e7db7, 5.0 min
   * - ``pfd``
     - slow_bcs
     - pfd_reset 225.3 ps (missed); pfd_zero 1.418 ps
     - fails: missed pfd_reset
     - 2026-12-24 02:17, d1e7db7, 5.9 min
   * - ``phase_wide``
     - slow_cold
     - phase_wide_fire 837.9 ps; phase_wide_silent 482.4 ps; phase_wide_hold 35.28 ns
     - rows met
     - 2026-12-24 02:02, d1e7db7, 10.2 min
   * - ``phase_wide``
     - fast_hot
     - phase_wide_fire 527 ps; phase_wide_silent 207.1 ps; phase_wide_hold 23.86 ns
     - rows met
     - 2026-12-24 02:12, d1e7db7, 10.8 min
   * - ``phase_wide``
     - fast_wcs
     - phase_wide_fire 696.4 ps; phase_wide_silent 429 ps; phase_wide_hold 33.87 ns
     - rows met
     - 2026-12-24 02:25, d1e7db7, 10.9 min
   * - ``phase_wide``
     - slow_bcs
     - phase_wide_fire 651.2 ps; phase_wide_silent 198.9 ps; phase_wide_hold 24.93 ns
     - rows met
     - 2026-12-24 02:36, d1e7db7, 12.1 min

.. crossings table end

7.2 Findings
------------

The filter, the oscillator's nodes and peak detector, the TSPC stage, the comparator's kickback, the
pump's enable kick (1.18 to 1.69 mV), the wide-pulse detector, the bandgap and, with M14 at 5 µm, the
bias block meet their rows at every crossing. The detector's margin over the in-phase pulse is least at slow_bcs (199 ps) and fast_hot
(207 ps), both at 1.14 V and 125 °C, against 150 ps. The comparator decides at every crossing (5.7 to 7.9 ns), and
at slow_cold its low common mode is 0.41 V, above the 0.38 V where it stops at 1.14 V. The divider and
buffer run at every crossing but slow_bcs, where neither bench finds an edge. The oscillator reaches its
amplitude with 20 or more codes of reserve at every crossing.

The table of section 7.1 predates two changes. The bench ``cp`` now reads ``pump_current`` at
exactly 25 µA into ibias, and the bandgap's kick device M14 is 5 µm long (section 5). ``cp``,
``bandgap`` and ``bias`` were run again at every crossing with ``signoff sim crossings/crossings.toml
BENCH --corner CROSSING --samples 0 -j 1`` (schematic), outside ``make crossings``, so their rows in
section 7.1 are stale. Their figures are given in the following table. Every other figure of
``cp`` read as in section 7.1, and every row of ``bandgap`` and ``bias`` was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pump_current (µA)
     - vbg at the crossing's vdd (V)
     - vmid_error_mv over 1.14, 1.2 and 1.26 V
     - bandgap_start (µs)
   * - slow_cold
     - 241.6
     - 0.5973
     - −2.22 to −0.66
     - 1.003
   * - fast_hot
     - 268.0
     - 0.6005
     - 1.80 to 3.61
     - 1.009
   * - fast_wcs
     - 265.7
     - 0.5985
     - −0.43 to 1.40
     - 1.003
   * - slow_bcs
     - 228.0
     - 0.6006
     - 0.44 to 2.54
     - 1.006

The misses are listed in the following table with the open item that holds each. Their causes are
given in the failures document, section 8. The pfd bench first stopped at slow_cold with no operating
point, and now carries ``rshunt`` as the other decks with TSPC stages do. The technique bench first
stopped at slow_cold on a negative gate ⟨R_IN⟩ at code 9, whose conductance is below the resolution of the
tank's loss, and now takes such a gate loss as none ("Amplitude-optimal tank bias", section 1.3).

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Miss
     - Open item
   * - ``cp``
     - every crossing
     - pump_phase_charge 5.85 to 21.10 ps
     - ``pump_charge_crossings``
   * - ``pfd``
     - slow_cold, slow_bcs
     - pfd_reset 173.4 and 225.3 ps, as at slow
     - ``pfd_reset_crossings``
   * - ``div2``, ``buffer``
     - slow_bcs
     - no edge at the buffer outputs
     - ``buffer_slow_bcs``
