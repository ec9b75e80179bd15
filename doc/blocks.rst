=====================================
PATIQ analog blocks, first cut
=====================================

Every block is an xschem leaf cell in ``xschem/`` with its own bench in ``bench/`` or ``model/patiq/``.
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
     - 56
     - 1
   * - ``cp``
     - 30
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
     - 16
     - 0 (clocked by the logic, which is not built)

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

The peak detector loads the tank by about 0.5 % of its loss
(amplitude with and without it, typical) and gives vdd − vpk of 0.616, 0.567, 0.513 and 0.464 V for 0.25,
0.40, 0.55 and 0.70 V single-ended (bench ``vco_peak``, typical).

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

The buffer fails its own bench at the slow corner, driven by the divider bench's 0.3 V a side. In the loop
deck at slow, where the tank swings 0.9 to 1.4 V, the buffers and div16 did run and the loop locked. The bench
``quad`` gives 0.94° with no mismatch and 9.83° as the worst of 20 mismatch samples at typical, against the
specification's 3°.

4 Phase detector, pump and filter
=================================

The figures are from the benches ``pfd``, ``cp`` and ``lf``. The pump's charge in phase was measured
with the PFD, the pump and the filter alone (own deck, typical, vctrl = 0.51 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - icp_ua (mirror gain times 25 µA)
     - 246.1
     - 244.6
     - 250.1
   * - mismatch_pct, 0.35 to 0.80 V
     - 0.81
     - 1.71
     - 1.02
   * - Highest vctrl within 2 % (V)
     - 0.86
     - 0.80
     - 0.92
   * - leak_na, en low
     - 0.046
     - 0.83
     - 0.088
   * - preset_error_mv
     - 3.03
     - 7.93
     - 1.57
   * - Filter R, C1, C2
     - 8.00 kΩ, 27.0 pF, 1.37 pF
     - 8.96 kΩ, 29.8 pF, 1.51 pF
     - 7.14 kΩ, 24.3 pF, 1.24 pF

The pump figures were taken with the up-side gate drivers in place.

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
behind. Part 2 drives nine detectors, each with its ``cp`` and vctrl held by a source, with fb from a
``tspc_div2`` stage clocked at 500 MHz behind 100 Ω and ref from a pulse source behind 100 Ω (30 ps
edges). A first run finds fb_buf's edge; the reference then steps from 40 ps ahead to 40 ps behind in
10 ps steps, measured between ``ref_buf`` and ``fb_buf``. The charge is taken over the third and fourth
reference cycles (9 to 17 ns), and the zero crossing is interpolated at vctrl 0.575, 0.40 and 0.75 V.

.. list-table::
   :header-rows: 1

   * - Figure (bench ``pfd``, schematic)
     - typical
     - slow
     - fast
   * - reset_ps: rb low in phase, row ``pfd_reset`` (80 to 150 ps)
     - 159.0
     - 227.1
     - 114.1
   * - min_up_ps, min_dn_ps: output pulses in phase, into the pump
     - 292.1, 290.3
     - 415.4, 413.4
     - 214.5, 213.2
   * - lead_up_ps, lead_dn_ps: ref 200 ps ahead
     - 477.4, 272.4
     - 595.1, 389.6
     - 404.1, 200.0
   * - lag_up_ps, lag_dn_ps: ref 200 ps behind
     - 264.6, 464.0
     - 377.7, 577.0
     - 194.2, 393.9
   * - pfd_power_mw, in phase, pump loads (budget 0.3 mW)
     - 0.150
     - 0.133
     - 0.169
   * - en_glitch_mv: largest up or dn from en low through its release with both inputs high
     - 78
     - 72
     - 102

The zero-charge sweep of the bench (part 2, fb from the TSPC stage, vctrl 0.575 V) is linear over
±40 ps, so the outputs switch the pump fully:

.. list-table::
   :header-rows: 1

   * - Figure (bench ``pfd``, schematic, vctrl 0.575 V)
     - typical
     - slow
     - fast
   * - zero_offset_ps: fb_buf − ref_buf at zero charge, row ``pfd_zero`` (±5 ps)
     - +8.0
     - +12.8
     - +2.4
   * - input_zero_offset_575_ps: the same at the cell's own inputs
     - −4.5
     - −7.7
     - −3.9
   * - q_575_4_fc: charge a cycle at zero offset
     - −2.03
     - −2.52
     - −0.79
   * - slope_575_fc_ps (Icp is 0.25 fC/ps)
     - 0.254
     - 0.198
     - 0.327

The miss is the pump's, not the detector's. An own deck (same netlists, ref and fb from pulse sources
behind 100 Ω with 30 ps edges, each detector loaded by a ``cp`` at 0.575 V, offsets −10, 0 and +10 ps at
the buffered nets, one whole late cycle) integrates up minus dn over vdd: the detector's outputs balance
at −1.6, −1.8 and −1.5 ps (typical, slow, fast), while the pump's charge crosses zero at +7.8, +11.3
and +2.3 ps in the same runs. With balanced pulses the pump delivers about 2 fC more dn than up charge a
cycle at 0.575 V (8 to 13 ps of Icp at typical and slow). The rows at vctrl 0.40 and 0.75 V are printed
by the same bench (``zero_offset_400_ps``, ``zero_offset_750_ps``).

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

5 Reference and bias
====================

The figures are from the benches ``bandgap``, ``bias`` and ``comp``.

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
   * - Comparator decision at 25 mV, low and high common mode
     - 2.91, 1.64 ns
     - 4.97, 2.52 ns
     - 1.59, 1.10 ns

The bias currents follow the rppd corner by about ±11 %, which holds Icp·R. The comparator's offset was
−9.0 to +4.8 mV over 8 mismatch samples at typical, a sigma of 4.4 mV at high common mode, so the 10 mV
target is not yet met at three sigma.
