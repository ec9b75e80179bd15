.. ---------------------------------------------------------------------------
.. model.rst: phase-domain model of the loop, equations and figures
.. ---------------------------------------------------------------------------

=====================================
PATIQ phase-domain model
=====================================

The loop is modelled in the phase domain from blocks measured at each corner. The PFD and pump give
Icp/2π, where Icp is their effective gain (section 3), not the pump's DC current. The filter, the
varactor node and the rest of vctrl's load give the impedance Z(s)·P(s) from pump current to
varactor voltage, the oscillator gives 2π·Kvco/s and the feedback divider 1/N with N = 32. The open
loop is

    G(s) = Icp·Kvco/N · (1 + s·R·C1)·(1 + s·Tb) / (s²·D(s)),

    D(s) = [C2·(1 + s·R·C1)·(1 + s·Tv) + C1·(1 + s·Tv) + Cv·(1 + s·R·C1)]·(1 + s·Tb)
           + Cb·(1 + s·R·C1)·(1 + s·Tv),

where Tv = Rv·Cv is the time constant of the local rppd and MIM at the varactor control node and Cv
the capacitance that hangs on vctrl behind Rv. Rb and Cb (Tb = Rb·Cb) are the two window
comparators' inputs seen from vctrl, as a series branch. C2 holds the lf
cell's shunt capacitor, the pump's output and the wire. With Cv = Cb = 0 the filter reduces to
Z(s) = (1 + s·R·C1)/(s·(C1 + C2)·(1 + s·R·Cs)), Cs = C1·C2/(C1 + C2), followed by the pole
P(s) = 1/(1 + s·Tv). The closed-loop phase transfer from reference to output is H = G/(1 + G) and
the phase error is E = 1/(1 + G). The code is in ``model/patiq/`` (``loopgain``, ``noise``,
``response``, ``operating``, ``pumpgain``), and the command bench ``model``
(``bench/patiq_bench/model.py``) measures the blocks and prints the figures. The model's figures of
the committed design are given once, in the datasheet's results with the run that made each, and this
document names the rows there.

1 Figures of the loop
=====================

Bandwidth is the closed-loop −3 dB frequency of H, taken above the peaking. The crossover is the
frequency where the magnitude of G is 1 and the phase margin is 180° plus the phase of G there.
Peaking is the largest magnitude of H in dB. These figures are computed at every lock point of every
band that the search can choose (section 3). A lock point is a band and a vctrl inside the pump's
window of 0.35 to 0.80 V where that band holds 32 times a reference of 240 to 250 MHz. Kvco at each
point is the local slope of the measured tuning curve, the segment slopes being placed at the
centres of their segments and interpolated linearly between them. The bench prints the least and
greatest bandwidth and the least margin over the whole window (``bw_min_mhz``, ``bw_max_mhz``,
``pm_min_deg``), which the specification's rows judge. It prints the same figures over the lock
points between vlo and vhi (``bw_min_track_mhz``, ``bw_max_track_mhz``, ``pm_min_track_deg``) beside
them, because in track the window comparators step the band when vctrl leaves that range. A band
calibrated at one end of the temperature range and run at the other moves its locked vctrl by the
drift over 165 K (``vctrl_drift_v_per_k`` of the fits), and every vctrl of the window is judged
at each corner, so that case is inside the sweep.

2 Block fits
============

The bench measures the blocks at the corner through the signoff header and netlist, on the
schematic netlists, and writes the fit ``fit.json``. ``make fits`` runs it at the three corners and
copies the fits to ``model/fits/CORNER.json``, where the logic's bench reads them. The fields and the
runs that give them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Field
     - Run
   * - ``band_tail_code``
     - The tail code that the amplitude trim leaves at each band with amp at its reset value of 8
       (``trimmed_tails`` in ``patiq_bench.blocks``). The trim's five steps run as the logic runs them
       (``operating.trim_code``), each one a tone deck at vmid whose swing stands in for the
       comparator: amp_hi is high where the swing lies above the amplitude at which the detector's
       output reaches vamp (``amp_target_v``).
   * - ``band_frequency_hz``
     - Every band at ten vctrl points from 0.35 to 0.80 V, one transient each with the tone deck of
       ``patiq_bench.blocks`` at that band's ``band_tail_code``.
   * - ``tail_amplitude_v``
     - The amplitude budget's sweep of the odd tail codes at band 8 (``tail_budget`` in
       ``patiq_bench.blocks``), interpolated to every code. Codes below the lowest code that holds its amplitude read 0.
   * - ``icp_a``
     - The bandgap, the bias block and the pump at each trim code, vctrl held at the nominal lock
       point, mean of the up and dn currents (one operating point).
   * - ``pump_gain_v``, ``pump_gain_ratio``
     - The charge sweep of section 3 at 0.35 V, vlo, vmid, vhi and 0.80 V at the lock band's trim code,
       each gain over that code's DC current. The model and the plant apply the ratio to the code of
       each band's tail code.
   * - ``branch_r_ohm``, ``branch_c_f``
     - The two window comparators driven at vctrl alone (clock held low), series C from the
       admittance at 30 kHz and series R from the admittance at 3 MHz.
   * - ``leak_a``
     - The same run with en low, worst of the four switch states.
   * - ``vmid_v``, ``vlo_v``, ``vhi_v``
     - The bias block's outputs in the same run.
   * - ``amp_target_v``
     - vamp of each amp code from the bandgap and bias block alone (``trim_targets`` in ``patiq_bench.blocks``,
       one operating point), turned into a differential tank amplitude through the
       peak detector's output against amplitude (seven 8 GHz sines through 100 Ω a side). Targets
       above 1.7 V are extended from the detector's last slope, and codes whose vamp lies below the
       detector's output at rest read 0.
   * - ``filter_r_ohm``, ``filter_c1_f``, ``filter_c2_f``
     - The lf cell's admittance at 1 kHz and 100 MHz. ``filter_c2_f`` also holds the capacitance of
       the VCO's vctrl port and of the pump's output and wire (the pump with en high and both switches
       off, at 300 kHz), so that a plant with an unloaded pole sees the whole shunt capacitance.
   * - ``varactor_pole_hz``
     - The VCO's vctrl port at the lock point, with the tank on its coil, from its admittance at
       1 MHz and 1 GHz (series R and C).
   * - ``pfd_reset_s``
     - The PFD driving the pump with ref and fb in phase (200 Ω and 1 kΩ sources, 30 ps edges),
       mean width of the up and dn pulses.
   * - ``vctrl_drift_v_per_k``
     - The lock band at the lock point at the corner's temperature and 20 K above, frequency change
       over Kvco.
   * - ``comparator_offset_v``, ``tail_filter_tau_s``, ``bias_settle_s``, ``amplitude_tau_s``
     - Stated: 0 V, 1.6 µs (a tail-filter corner below 100 kHz), 3 µs (the cold-start budget's
       bias step) and 20 ns.

3 Pump gain and the pump trim
=============================

The model's Icp is what the PFD and pump deliver per unit phase error in the loop. The gain sweep
(``pump_gain`` in ``patiq_bench.blocks``) places the bandgap, the bias block, the PFD and the pump on
vctrl's load in the core (the lf cell, the VCO's port with the oscillator off, both window
comparators and the wire). ref and fb come from sources through 100 Ω with 30 ps edges, pump_en rises
at 1 ns and 30 reference cycles in phase let the pump settle. Then twelve cycles carry phase errors of
±25, ±50 and ±100 ps, each error twice, in an order that reads the same both ways, so that a drift
linear in time cancels. Each is followed by a cycle in phase. The charge of each counted cycle is the
pump's output current integrated over one period, and the gain is the least-squares slope of charge
against error (``pumpgain.gain``). One transient at each of 0.35 V, vlo, vmid, vhi and 0.80 V gives
the gain across the window, and each lock point takes it by linear interpolation in vctrl. The
effective gain is 90 to 93 % of the DC current at vmid and falls to 77 to 83 % at 0.35 V (model
bench at the three corners, schematic blocks). At the window's ends a straight line through vlo and
vmid would miss it by 7 % (typical, 0.35 V), which is why the ends are measured.

The figures of the sweep and of vctrl's load at each corner are given in the following table (bench
``model``, ``signoff sim signoff/patiq.toml model --corner CORNER`` on the design of commit 24835ec, trim
codes 2, 7 and 0, schematic blocks with the divider extracted, the wide-pulse detector on the PFD's
outputs and ``wcomp`` on vctrl).

=========================  ========  ========  ========
Figure                     typical   slow      fast
=========================  ========  ========  ========
DC current, µA             291.0     311.6     295.0
gain at 0.35 V, µA         240.2     239.4     243.8
gain at vlo, µA            259.9     263.5     263.2
gain at vmid, µA           267.7     289.3     265.7
gain at vhi, µA            259.8     282.3     258.9
gain at 0.80 V, µA         256.2     274.2     255.1
branch Rb, kΩ              3.83      3.33      2.35
branch Cb, pF              0.359     0.366     0.363
branch pole, MHz           116       131       187
pump output and wire, fF   261       409       254
=========================  ========  ========  ========

The logic sets the pump trim from the tail code that the amplitude trim settled on. At the three
sign-off corners the tail code carries the corner, because a slow corner needs more tail current for
the same swing and its varactors give less Kvco. With the split varactor bias, Kvco at one vctrl
changes little over the bands that one corner can choose, so the band code takes no part. The rule is
given in the following table and is ``operating.icp_code``.

================  ========  ========  ========
tail code         0 to 6    7 to 12   13 to 31
icp code          0         2         7
================  ========  ========  ========

The logic trims the tail against the peak detector at the amp register's code, one code for every
corner. vamp follows the detector's level at rest over the corners (analog blocks, section 5), so at
amp 8, the register's reset value, the trim leaves a swing of 0.92, 1.02 and 1.21 V at fast, typical
and slow, tail 6 to 7, 8 to 10 and 14 to 17 over the bands that each corner can choose, and the steps
of 8 and 12 lie between those groups. The bias block's pump reference is a base of 16 units of
1.5625 µA with trim weights of 1, 2.45 and 9.1 units, so codes 0, 2 and 7 give 16, 18.45 and 28.55
units. The pump's current compresses
above about 250 µA at slow, which is why the top weight is large. The lf cell holds R = 7.91 kΩ and
C1 = 28.1 pF at typical (bench ``lf``). At typical the lock points span Kvco from 253 to 433 MHz/V
and the gain falls 4 % from vmid to 0.80 V, so the bandwidth spreads over 1.71 of the window's ratio
of 2. Code 2 and R place the typical corner 6.6 % above the floor and 8.9 % below the ceiling. A test
recomputes the table from the fits with ``operating.trim_table`` on the effective gain and fails when
the fits no longer give it. The tail code also follows temperature, supply and the amp register, so
at the crossings the rule can pick the wrong code (``pump_trim_kvco`` in ``signoff/pending``).

The window comparators load vctrl through the gates of their preamplifiers, 2.35 to 3.83 kΩ in series
with 0.36 to 0.37 pF, a pole at 116 to 187 MHz (table above). Near the crossover the branch is a
capacitance that adds to C2. The comparators' earlier branch (94 kΩ with 2.1 pF, a pole at 0.65 to
0.99 MHz) was a resistance there instead, and its conductance, about a fifth of C2's susceptance at
4 MHz, damped the filter's high pole and gave 3 to 5° of margin at 5 to 8 % of the bandwidth. The trim
and the filter were re-centred without it (design review, finding W2). The least margin sits at the
lock points of highest Kvco, where the crossover (up to 4.2 MHz) lies furthest above the geometric
mean of the filter's zero (0.72 MHz at typical) and its high pole (about 10 MHz with the branch and
the varactor port on C2). Lowering Icp·R therefore narrows the crossover's excess and regains margin,
and a larger C1 moves the zero down.

The bench ``model`` also runs the sweep at the nominal lock point itself and prints the bandwidth
and margin there on that gain (``bw_lock_mhz``, ``pm_lock_deg``, row ``lock_bandwidth``), so the
nominal loop takes no interpolation between levels. The pump mirror fault is caught by the row
``icp_base`` of the bench ``bias``, the pump reference at trim code 0.

4 Loop figures
==============

The bandwidth at every lock point, with vlo and vhi marked, and the 100 ps phase step at the
nominal lock point are plotted for each corner in ``doc/plots/model_CORNER.png``, which ``make fits``
draws from the model bench's runs (``signoff sim signoff/patiq.toml model --corner CORNER`` on the design
of commit 24835ec, schematic netlists with the divider extracted, model figures). The legend gives each
band's tail code from the trim and its pump code.

.. image:: plots/model_typical.png

The least and greatest bandwidth and the least phase margin at each corner are the datasheet's rows
``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` (section 6.1, bench ``model``, ``signoff sim signoff/patiq.toml model --corner
CORNER``). The bench also prints the bands that can lock, the track figures, the crossover, the
peaking, the nominal lock point (the band and vctrl that hold 8.0 GHz nearest vmid) and the block
values, and writes the block values to ``fit.json``. Those are read from the run and the fits and are
not restated here.

5 Noise and jitter
==================

Each source is shaped by the loop and referred to the 4 GHz output, where the oscillator's phase is
halved, so every oscillator-referred density is 6 dB lower. Jitter is the square root of the
integral of S_φ(f) = 2·L(f) from 10 kHz to 100 MHz, divided by 2π·4 GHz. Every term is an estimate
from simulated sensitivities and device noise, or a stated floor, and none comes from a transient.
The sources are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Source
     - Origin
     - Shaping at the output
   * - Oscillator
     - ``phase_noise()`` of ``patiq_bench.blocks`` (impulse sensitivity and ``.noise``),
       at the nominal lock point, used for every band
     - E(f), then 1/2
   * - Pump and bias
     - ``.noise`` of the bandgap, bias block and pump with up and dn both on, vctrl held, times the
       share of the cycle the pump is on (the PFD's reset over the reference period)
     - Z·P·2π·Kvco/s·E, then 1/2
   * - Filter resistor
     - 4kTR of the series resistor, reaching vctrl through Z over its own branch
     - as the pump
   * - Reference
     - −150 dBc/Hz at 250 MHz (stated)
     - (N/2)·H
   * - Feedback divider and PFD inputs
     - −150 dBc/Hz at 250 MHz (stated estimate)
     - (N/2)·H
   * - Quadrature divider and buffers
     - −150 dBc/Hz at 4 GHz (stated estimate)
     - none

The bench prints the jitter terms (``jitter_NAME_ps``) for the band and vctrl whose total is worst,
and the oscillator's phase noise at 1 MHz (``vco_pn_1mhz_dbc``). The oscillator's table comes from
``phase_noise()`` in ``patiq_bench.blocks``, the function that the bench ``vco_pn`` also runs. The
total at typical is the datasheet's row ``jitter`` (section 6.1), and section 7.2 there gives the terms
at each corner and plots the spectra by source. The pump's term
follows the PFD's reset, because the pump's noise reaches vctrl only while up and dn are both on.

6 Steps and the sampled-data check
==================================

The continuous model gives the phase error after a reference phase step as the step response of
E(s), and the error after a reference frequency step as the ramp response of E(s). The sampled-data
model runs the loop edge by edge. Between edges the filter, the varactor node and the feedback's
phase advance are solved exactly by the matrix exponential. The pump is on at +Icp from a
reference edge to a later feedback edge, or at −Icp from a feedback edge to a later reference edge,
and each feedback edge is found where the oscillator's phase reaches the next multiple of N. The
error is the feedback edge minus the reference edge (positive: fb lags), as the transistor loop's
measurement reads it. ``response.edge_errors(loop, initial, cycles)`` gives the error at each
reference edge after an initial error, and ``response.step_mismatch_pct`` gives the worst difference
of two such records as a share of the step. The bench prints the sampled model against the
continuous one after a 100 ps step (``sampled_mismatch_pct``), the first correction and the settling
time to 1 ps.

The bench prints these step figures at the nominal lock point as ``step_first_ps``,
``step_settle_ns``, ``sampled_mismatch_pct`` and ``frequency_settle_ns`` (the 1 MHz reference step,
to 1 kHz). The continuous figures hold as long as ``sampled_mismatch_pct`` stays small, which it does
at bandwidths near a fiftieth of the reference.

The loop bench compares the sampled model with the closed loop by superposition. It runs one deck
twice on two cores, alike in every respect except that the first reference edge lags fb by 100 ps at
the PFD's buffered inputs in the lock run and meets it in the in-phase run. The number of reference
edges is fixed before either run from the model's settling to 5 ps (K), and each run stops K + ½
periods after its own first edge. The lock run goes on for the 20-cycle hold window, which gives
``hold_error_ps``. The step response is the edge-by-edge difference of the two records, paired by
index (``lockmeas.step_response``, which fails on records of unequal length or with a missing edge),
so the divider's first period and the pump's enable cancel. ``step_mismatch_pct`` is the worst
difference between that response and ``response.edge_errors`` for the same initial error, as a share
of the step, over the whole record. The model at the lock point uses the gain sweep at that vctrl and
vctrl's whole load. The bench also fits a gain factor and an extra lag on the varactor node's pole that
bring the model onto the measured response (``response.fit_residual``) and prints them as
``residual_gain`` and ``residual_lag_ns``.

The whole transistor deck takes about 50 minutes a corner for this pair, so the bench in CI runs the
specification's two-run form, and ``make loop`` runs the full form at typical. The runs of each form
and the figures that they give are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Run
     - Deck
     - Figures
   * - ``settle_lock``, ``settle_phase``
     - Two-run form (CI). Bandgap, bias, PFD, wide-pulse detector, pump, filter, window comparators
       and the reference divider on transistors. The oscillator and both dividers are one behavioural
       source, and vctrl carries the varactor port's measured C and pole as a series R and C.
     - ``hold_error_ps``, ``step_mismatch_pct``, ``static_error_ps``, ``drift_ps_per_cycle``,
       ``residual_gain``, ``residual_lag_ns``
   * - ``check``
     - Two-run form (CI). The whole transistor deck from lock, fb 50 ps late at the PFD's buffered
       inputs, for ten reference cycles.
     - ``fb_cycles``, ``correction_uv``, ``power_mw``
   * - ``loop_closed``, ``loop_phase``
     - Full form (``LOOP_FORM=full``, ``make loop``). The whole transistor deck for the settling pair.
     - every figure above, ``fb_cycles`` and ``correction_uv`` from the first ten cycles of
       ``loop_closed`` and ``power_mw`` from its hold window

The behavioural source holds fb's phase, less the reference's, as the voltage of a 1 nF capacitor
fed 1 nA per hertz of the oscillator's frequency error divided by 32. The frequency is a quadratic in
vctrl through five tone runs of the bench's oscillator deck from 40 mV below to 40 mV above the lock
point, at the corner's band and tail code (``fit_frequency_ghz``, ``fit_kvco_mhz_v``,
``fit_residual_khz``). fb is a tanh of the sine of that phase with a 30 ps rise, driven through 100 Ω
into the PFD's input. The settling deck drops the tank, peak detector, amplitude comparator,
quadrature divider, output buffers, feedback and count dividers from the core, and the bias block's
oscillator and divider currents flow into diodes sized as the input devices of those cells. The
settling runs take steps of up to 10 ps with ngspice's trtol at 1, so that the truncation error
control shortens them at every edge and pulse, against 2.5 ps on the whole deck.

In ``check``, ``fb_cycles`` is the number of tank cycles (rising zero crossings of tankp − tankn) in
each period of fb, the one farthest from 32 (``lockmeas.cycles_per_period``). ``correction_uv`` is
the step of the filter's C1 node over each reference cycle, read 0.25 ns ahead of each reference edge
and signed so that a step which reduces the error is positive (``lockmeas.correction_steps``), the
least of the ten. The C1 node integrates the pump's net charge. vctrl is not read, because it still
carries a decaying part of each pulse on C2 at the next edge, so a shrinking error can read there as a
step away from lock. The 50 ps start exceeds the loop's static error and its drift over ten cycles, so
the pump's net charge keeps one sign. ``power_mw`` is the supplies' average over the ten cycles plus
the logic's power from its routed netlist. The 50 ps error adds about 4 µW of pump current against
lock.

The settling pair reads a hold error 1.37 ps above the full form's at typical, 0.88 ps above at fast
and 0.15 ps below at slow (datasheet, section 7.1). The cause was not analysed. fb's edge from the
behavioural source is not the last TSPC stage's, and fb's edge rate is known to move the PFD's
zero-charge point (design failures, section 5).

7 Reference spur
================

A sinusoidal ripple of peak A on the varactor node frequency-modulates the oscillator with index β =
Kvco·A/fref, which halves at the 4 GHz output, and each sideband lies at 20·log10(β/2). A charge q
delivered once a reference cycle gives a fundamental of 2·q·fref times the magnitude of Z·P at fref.
The bench takes q from the pump's leakage over one period (``spur_leak_dbc``). The specification's
spur row is judged by the pump bench, not by this estimate.

8 Cold start
============

The cold start runs the logic's RTL in Icarus around the fitted plant, from ``patiq.fit``. The bench
prints the time to the lock flag, the time to settled phase and the later of the two as
``coldstart_us``.

The cold start needs ``patiq.fit`` and the runner ``cold_start`` in ``patiq_bench.blocks``. The
time to lock at each corner is the datasheet's row ``cold_start`` (section 6.1).
