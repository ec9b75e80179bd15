.. ---------------------------------------------------------------------------
.. model.rst: phase-domain model of the loop, equations and figures
.. ---------------------------------------------------------------------------

=====================================
PATIQ phase-domain model
=====================================

The loop is modelled in the phase domain from blocks measured at each corner. The PFD and pump give
Icp/2π, the filter and the varactor node give the impedance Z(s)·P(s) from pump current to varactor
voltage, the oscillator gives 2π·Kvco/s and the feedback divider 1/N with N = 32. The open loop is

    G(s) = Icp·Kvco/N · (1 + s·R·C1) / (s²·D(s)),

    D(s) = C2·(1 + s·R·C1)·(1 + s·Tv) + C1·(1 + s·Tv) + Cv·(1 + s·R·C1),

where Tv = Rv·Cv is the time constant of the local rppd and MIM at the varactor control node and Cv
the capacitance that hangs on vctrl behind Rv. With Cv = 0 the filter reduces to
Z(s) = (1 + s·R·C1)/(s·(C1 + C2)·(1 + s·R·Cs)), Cs = C1·C2/(C1 + C2), followed by the pole
P(s) = 1/(1 + s·Tv). The closed-loop phase transfer from reference to output is H = G/(1 + G) and
the phase error is E = 1/(1 + G). The code is in ``model/patiq/`` (``loopgain``, ``noise``,
``response``, ``operating``), and the command bench ``model`` (``bench/patiq_bench/model.py``) measures
the blocks and prints the figures. Every figure in this document is labelled model, and each table
names the run that made it.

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
drift over 165 K (75 to 123 mV from the fits of section 4), and every vctrl of the window is judged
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
   * - ``band_frequency_hz``
     - Every band at seven vctrl points from 0.35 to 0.80 V, one transient each with the tuning
       testbench of ``patiq_bench.tuning`` at the tail code that the amplitude budget picks.
   * - ``tail_amplitude_v``
     - The technique's sweep of the odd tail codes at band 8 (``patiq_bench.technique``), interpolated
       to every code. Codes below the lowest code that holds its amplitude read 0.
   * - ``icp_a``
     - The bandgap, the bias block and the pump at each trim code, vctrl held at the nominal lock
       point, mean of the up and dn currents (one operating point).
   * - ``leak_a``
     - The same run with en low, worst of the four switch states.
   * - ``vmid_v``, ``vlo_v``, ``vhi_v``
     - The bias block's outputs in the same run.
   * - ``amp_target_v``
     - vamp of each amp code in the same run, turned into a differential tank amplitude through the
       peak detector's output against amplitude (seven 8 GHz sines through 100 Ω a side). Targets
       above 1.7 V are extended from the detector's last slope, and codes whose vamp lies below the
       detector's output at rest read 0.
   * - ``filter_r_ohm``, ``filter_c1_f``, ``filter_c2_f``
     - The lf cell's admittance at 1 kHz and 100 MHz. ``filter_c2_f`` also holds the capacitance of
       the VCO's vctrl port, so that a plant with an unloaded pole sees the whole shunt capacitance.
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

3 Lock points and the pump trim
===============================

The Kvco of a band falls at the low end of the window, where the varactors leave their steep
region. The logic therefore sets the pump trim from the band code that the search chose. The band
code carries the corner, because the bank's spread moves the chosen bands by about four codes from
slow to fast, so no other calibration figure is used. For each band the code is the one whose worst
lock point between vlo and vhi, over the three corners' fits, lies furthest inside 3.5 to 7 MHz in
log terms (``operating.trim_table``). Bands 0 and 15, which no corner chooses, copy their
neighbours. The rule is given in the following table and is ``operating.ICP_TABLE``.

====================  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==
band                  0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15
icp code              7   7   7   7   6   5   4   5   5   3   3   4   4   4   2   2
====================  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==

A test recomputes the table from ``model/fits`` and fails when the fits no longer give it.

4 Loop figures
==============

The bandwidth at every lock point, with vlo and vhi marked, and the 100 ps phase step at the
nominal lock point are plotted for each corner in ``doc/plots/model_CORNER.png``, which ``make fits``
draws from the runs below.

.. image:: plots/model_typical.png

The loop figures at each corner are given in the following table. Every figure comes from the
command bench ``model`` on the schematic netlists at the corner named (``signoff sim
signoff/patiq.toml model --corner CORNER``), with the trim of section 3, and is a model figure.
The lock point named nominal is the band and vctrl that hold 8.0 GHz nearest vmid.

==============================  ==========  ==========  ==========
Figure (model)                  typical     slow        fast
==============================  ==========  ==========  ==========
Bands that can lock             4 to 10     1 to 5      8 to 14
bw_min_mhz                      3.604       4.030       2.115
bw_max_mhz                      5.933       4.883       5.915
pm_min_deg                      62.31       62.94       51.90
bw_min_track_mhz                4.268       4.165       4.177
bw_max_track_mhz                5.933       4.883       5.915
pm_min_track_deg                62.40       62.94       61.72
Crossover (MHz)                 2.42..3.81  2.66..3.15  1.41..3.88
peaking_max_db                  1.78        1.42        3.16
Nominal band, vctrl (V)         4, 0.511    1, 0.615    9, 0.687
Kvco at nominal (MHz/V)         375.0       305.2       410.2
Icp at nominal (µA, code)       277.9 (6)   249.4 (7)   270.6 (3)
R (kΩ)                          7.999       8.963       7.142
C1 (pF)                         27.04       29.75       24.33
C2 (pF)                         1.373       1.510       1.236
vctrl port (pF)                 0.285       0.237       0.281
Varactor pole (GHz)             19.4        19.0        20.3
PFD reset (ps)                  170.1       233.3       126.6
Pump leakage (nA)               0.012       0.261       0.056
vctrl drift (mV/K)              0.743       0.455       0.486
==============================  ==========  ==========  ==========

At the fast corner the Kvco of bands 8 to 12 falls to 124 to 150 MHz/V below about 0.40 V, where
the varactors leave their steep region. The bandwidth there is 2.1 to 2.6 MHz and the margin 51.9
to 55.7°, so the rows bandwidth_low and phase_margin are missed at fast over the pump's whole
window. No trim code can mend it, because the trim spans 1.55 to 1 in Icp against the 3.3 to 1 of
Kvco. Between vlo and vhi every corner lies within 4.17 to 5.93 MHz and above 61.7°. The oscillator
in these runs has no resistor at its varactor node yet, so its vctrl port reads a pole near 19 GHz.
A varactor node of 200 Ω and 2.5 pF would hang 2.5 pF on vctrl below its pole, nearly three times
C2, and would take the margin to 47 to 51° (model, plan values of Icp, R, C1 and C2). The capacitor
behind that resistor must therefore be counted in C2 and taken out of the filter's own C2.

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
     - ``phase_noise()`` of the oscillator's phase-noise bench (impulse sensitivity and ``.noise``),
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

The jitter terms at each corner are given in the following table, for the band and vctrl whose
total is worst. The terms come from the runs of section 4. The oscillator's term, its phase noise
and the total need ``phase_noise()`` of the oscillator's phase-noise bench, which this bench imports
from ``patiq_bench.vco_pn``. Those three rows come from the same bench run once with that function in
place (schematic, the oscillator's cell as in section 4).

==============================  ==========  ==========  ==========
Term (model, ps rms)            typical     slow        fast
==============================  ==========  ==========  ==========
Oscillator                      0.048       0.054       0.051
Pump and bias                   0.552       0.653       0.324
Filter resistor                 0.058       0.060       0.050
Reference                       0.074       0.068       0.076
Feedback divider, PFD inputs    0.074       0.068       0.076
Quadrature divider, buffers     0.018       0.018       0.018
jitter_ps (total)               0.567       0.665       0.349
Oscillator at 1 MHz (dBc/Hz)    −112.5      −111.5      −111.2
==============================  ==========  ==========  ==========

The pump's term follows the PFD's reset, because the pump's noise reaches vctrl only while up and
dn are both on.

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

The step figures at the nominal lock point are given in the following table, from the same runs.

====================================  ==========  ==========  ==========
Figure (model)                        typical     slow        fast
====================================  ==========  ==========  ==========
Error at the second edge (ps)         −97.3       −98.1       −97.0
Settling of 100 ps to 1 ps (ns)       616         760         524
sampled_mismatch_pct                  3.65        3.01        3.63
1 MHz reference step, to 1 kHz (ns)   1003        1237        788
spur_leak_dbc                         −169.4      −144.7      −154.3
====================================  ==========  ==========  ==========

The continuous model agrees with the sampled one within 3.7 % of the step, so the continuous
figures hold at these bandwidths, about a fiftieth of the reference.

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

The cold start needs ``patiq.fit`` and the runner in ``patiq_bench.logic``. The figures in the
following table come from the same bench run once with both in place, the logic's pump trim left at
its reset code. The fit's validation then rejected the amplitude targets of 0 V (codes whose vamp lies
below the peak detector's output at rest), so that run accepted targets of 0 V.

==============================  ==========  ==========  ==========
Figure (model)                  typical     slow        fast
==============================  ==========  ==========  ==========
Lock flag (µs)                  31.79       31.22       32.14
Settled within 10 ps (µs)       30.31       29.50       30.58
coldstart_us                    31.79       31.22       32.14
Band chosen                     4           1           9
==============================  ==========  ==========  ==========
