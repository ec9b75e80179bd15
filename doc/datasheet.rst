.. ---------------------------------------------------------------------------
.. datasheet.rst: PATIQ datasheet, figures of the CI run of 02232a7
.. ---------------------------------------------------------------------------

=====================================================
PATIQ, integer-N LC charge-pump PLL for IHP SG13G2
=====================================================

PATIQ multiplies a 240 to 250 MHz reference by 32 in an LC oscillator at 7.68 to 8.0 GHz and halves it
in a CML quadrature divider, so it delivers the four phases I, Q, Ib and Qb at 3.84 to 4.0 GHz. The
phases clock the receive lanes of a multi-lane serial link, each output driving 50 fF of sampler input
and wire. The loop is a type-II charge-pump loop with a tri-state PFD, a cascoded replica-biased pump and
a passive second-order filter in rppd and cap_cmim. Its feedback divides the CMOS I output by 16 in TSPC
stages, for N = 32 with no modulator. A synthesisable controller, ``patiq_ctrl``, runs the cold start,
the band search, the amplitude trim, lock detection and the register port.

1 Description
=============

The analog core ``patiq_core`` holds the oscillator with its 4-bit capacitor bank and 5-bit tail DAC,
the PFD, the pump and the filter, the dividers, the output converters, a peak detector, three clocked
comparators, a bandgap and a bias block. Every block is a transistor-level xschem schematic with
estimated wire loads, except the CML quadrature divider, which is drawn in Magic and simulated from its
extracted layout in every testbench that holds it. The coil is a pi model with a Q of 10 at 8 GHz,
outside every drawn cell.

The oscillator's tail current is set by amplitude-optimal tank biasing. Tank noise falls as the
amplitude rises, following the single-sideband expression with the loaded Q, which includes the
cross-coupled pair's own loading Q_T. Tail noise modulates the amplitude, and the MOS varactors turn
that modulation into phase noise through K_am/pm = Q·(∂C_eff/∂A0)·A0/C_eff, which changes with the
amplitude, so an optimum amplitude exists. The command bench ``technique`` extracts C_eff from the period against tail current
(ω0 = 1/√(L·C_eff)) and from it K_am/pm, extracts Q_T from the in-phase harmonics of the pair's gate
current averaged to ⟨R_IN⟩, and picks the tail code with the least sum of the two terms at 1 MHz within
the oscillator's 7 mW share of the power budget. The method is described in "Amplitude-optimal tank
bias" (``doc/technique.rst``), and the oscillator's phase noise in "Oscillator phase noise and
reference spur" (``doc/noise.rst``).

The closed loop locks at every corner: its settling pair (every block on transistors but the oscillator
and dividers, which are behavioural) holds within 8.2 ps, ten cycles of the whole transistor deck with the
extracted divider show the count of 32 and a correction of the right sign, and the phase-domain model
follows the pair's response to a phase step within 5.1 %. Every row of the specification that has a
bench is met except the quadrature error. The logic is placed and routed by the kit's stock OpenROAD
flow, and in the CI run of commit 02232a7 its layout meets the rows ``logic_route`` and
``logic_slack``. The stretch row on tail upconversion is missed at fast, and the PFD's reset pulse and
the pump's charge in phase, both rows of the project's own, are missed as well.
Section 9 lists every missed row and open item.

2 Block diagram
===============

The blocks of the core and the controller are connected as drawn below.

.. code-block:: text

    ref ─┬─► pfd ─up/dn─► cp ─► lf ─ vctrl ─► vco + coil ─► cml_div2 ─ I Q Ib Qb ─► 4 x cml2cmos ─► I Q Ib Qb
         │    ▲ en         ▲ preset, vmid       ▲ band, tail, en, settle             │ I
         │    └─ fb 250 MHz ◄── tspc_div2 x 4 (÷16) ◄────────────────────────────────┘
         │                  fbb ─► tspc_div2 x 2 (÷4) ─► fbclk ────────────┐
         └─► tspc_div2 x 2 (÷4) ─► clk 62.5 MHz ─────────────────────────► patiq_ctrl
                    tank ─► peak_det ─► comp (amplitude) ─────────────────►
                   vctrl ─► wcomp x 2 (window) ───────────────────────────►
      bandgap ─► bias ─► Icp, tail and CML references, vmid, vlo, vhi, vamp

fb drives only the PFD's input buffer. The fbclk chain takes the last feedback stage's complement through
two inverters, so that stage sees the same load every cycle. Q, Ib and Qb each drive a dummy
``tspc_div2`` input equal to the feedback's, so the four outputs see one load. The PFD's enable and the
pump's enable are both ``pump_en``. The oscillator has the port ``settle`` (the tail filter's bypass,
driven by the logic), which the plan's port list does not name, because the tail filter would otherwise
take too long to settle in the cold start (finding G1 of "PATIQ design review of the plan").

The architecture names one clocked comparator cell, ``comp``, for the amplitude and both vctrl window
comparators. The window comparators are a cell of their own, ``wcomp``, which puts a rail-to-rail
preamplifier (NMOS and PMOS input pairs, the PMOS pair folded onto the NMOS pair's loads) ahead of the
same clocked latch. ``comp``'s NMOS pair did not decide below about 0.38 V of common mode at the slow
process and −40 °C, under vctrl's 0.35 V floor, and its 200 ns input filters loaded vctrl with a pole at
0.65 to 0.99 MHz, between the loop filter's zero and the crossover; ``wcomp`` presents only gates to
vctrl (2.9 kΩ in series with 0.35 pF, a pole at 156 MHz at typical, bench ``gain``). The amplitude
comparator keeps ``comp``. The finding and its figures are W1 of "PATIQ design review of the plan",
section 10.

3 Pins
======

3.1 Analog core
---------------

The pins of the analog core (``spice/core.spice``) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Pin
     - Dir
     - Description
   * - ref
     - in
     - reference clock
   * - fb
     - out
     - feedback divider output, at the reference rate in lock (brought out for testbenches)
   * - clk
     - out
     - logic clock, ref / 4
   * - fbclk
     - out
     - count clock, fb / 4
   * - vctrl
     - inout
     - loop filter node and oscillator control (brought out for testbenches)
   * - out_i, out_q, out_ib, out_qb
     - out
     - quadrature outputs to the samplers
   * - amp_hi
     - out
     - amplitude comparator, high when the peak detector is above the amp target
   * - vctrl_lo, vctrl_hi
     - out
     - window comparators, high when vctrl is below vlo or above vhi
   * - phase_wide
     - out
     - wide-pulse detector beside the PFD, high for at least one logic clock after an up or dn pulse
       wider than its set width
   * - band[3:0]
     - in
     - capacitor bank code, band 0 is the highest frequency
   * - tail[4:0]
     - in
     - tail DAC code
   * - icp[2:0]
     - in
     - pump current code
   * - amp[3:0]
     - in
     - amplitude target code
   * - osc_en
     - in
     - oscillator and output converters on
   * - settle
     - in
     - tail filter bypassed while a trim settles
   * - pump_en
     - in
     - pump on and PFD released; low holds the PFD reset
   * - preset
     - in
     - vctrl driven to vmid
   * - vdd, vss
     - supply
     - supply and ground

3.2 Controller
--------------

The pins of the controller (``rtl/patiq_ctrl.sv``) are given in the following table. The logic runs on
clk, and a second domain on fbclk holds the count of the band search and the reference watchdog.

.. list-table::
   :header-rows: 1
   :widths: 40 8 52

   * - Pin
     - Dir
     - Description
   * - clk, rst_n
     - in
     - logic clock from the core; reset, asserted asynchronously
   * - fbclk
     - in
     - count clock from the core, counted in its own domain
   * - amp_hi, vctrl_lo, vctrl_hi
     - in
     - comparator outputs of the core
   * - phase_wide
     - in
     - wide-pulse detector of the core, which restarts the lock test
   * - cfg_req, cfg_we, cfg_addr[3:0], cfg_wdata[7:0]
     - in
     - four-phase register port
   * - cfg_ack, cfg_rdata[7:0]
     - out
     - handshake answer and read data
   * - band[3:0], tail[4:0], icp[2:0], amp[3:0]
     - out
     - codes to the core
   * - osc_en, pump_en, preset, settle
     - out
     - controls to the core
   * - lock, lol
     - out
     - lock and loss-of-lock flags

4 Operating conditions
======================

The conditions under which the results of section 6 hold are given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - −40
     - 27
     - 125
     - °C
   * - Reference frequency
     - 240
     - 250
     - 250
     - MHz
   * - Oscillator frequency (32 × reference)
     - 7.68
     - 8.0
     - 8.0
     - GHz
   * - Output frequency
     - 3.84
     - 4.0
     - 4.0
     - GHz
   * - Load on each output
     -
     - 50
     -
     - fF

Every figure is judged at three corners, listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - Resistors, MIM capacitors, bipolars
   * - typical
     - tt
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 1.14
     - 125
     - worst case
   * - fast
     - ff
     - 1.26
     - −40
     - best case

The four crossings of process, supply, temperature and passives that the ranges allow (slow and cold,
fast and hot at low supply, and passives against transistors) were run once on each block's shortest
testbench, outside CI. Their figures are in "PATIQ analog blocks, first cut", section 7, and the cases
that miss a row are listed in section 9.

5 Operation
===========

5.1 Modes
---------

The mode is set by the control register. Track is normal operation. Hold turns the pump off and holds
the PFD reset, freezes the codes, clears lock and masks lol, and the filter then holds vctrl, which
drifts with leakage. The pump's current legs keep running in hold, steered into its dummy branch, so the
return to track moves vctrl by at most 1.20 mV (row ``pump_enable_kick``). Back in track the lock test
runs again and takes a new lock value once it passes, so the drift in hold never reads as a loss. Reset
turns the oscillator and the pump off, presets vctrl and clears lock, lol and every status bit, and
leaving reset starts a cold start. With the manual bit set, a cold start takes band and tail from their
registers and goes straight to the pump after the bias step.

In track, lol rises and lock falls when the difference between the fbclk and clk counts moves by 2 or
more from its value at lock, or when the reference stops (a watchdog in the fbclk domain sees no clk
toggle for 8 fbclk cycles). A window comparator that stays high for 128 cycles steps the band once and
the loop relocks with lol disarmed. Every wait for lock that exceeds 100 µs ends in the failed state,
which holds the pump off and vctrl preset until reset mode or rst_n. With auto-recalibration set, lol
starts a cold start. The register port needs the reference, and rst_n always recovers the block. The
rules in full are in "patiq_ctrl, start-up and lock logic" (``doc/logic.rst``), sections 3 and 4.

The pump current code follows the tail code that the amplitude trim settled on, as the following table
gives, unless the manual bit is set.

.. list-table::
   :header-rows: 1

   * - tail code
     - 0 to 7
     - 8 to 11
     - 12 to 31
   * - icp code
     - 0
     - 2
     - 7

5.2 Registers
-------------

A write or read takes place on the third clk edge after cfg_req rises, the edge that also raises cfg_ack,
and cfg_ack falls on the third edge after cfg_req falls. The register map is given in the following
table. Unmapped addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 10 58

   * - Addr
     - Name
     - Access
     - Reset
     - Bits
   * - 0
     - control
     - rw
     - 0x00
     - [1:0] mode (0 track, 1 hold, 2 or 3 reset), [2] auto-recalibration, [3] manual codes
   * - 1
     - band
     - rw
     - 0x08
     - read: band output; write: manual band code [3:0]
   * - 2
     - tail
     - rw
     - 0x10
     - read: tail output; write: manual tail code [4:0]
   * - 3
     - icp
     - rw
     - 0x04
     - read: icp output; write: manual pump current code [2:0]
   * - 4
     - amp
     - rw
     - 0x08
     - [3:0] amplitude target code
   * - 5
     - status
     - r, w1c
     - 0x00
     - [0] lock, [1] lol, [2] failed, [3] first trim never flipped, [4] second trim never flipped,
       [5] vctrl_lo trip, [6] vctrl_hi trip, [7] reference lost; writing 1 clears bits 5 to 7
   * - 6
     - state
     - r
     - 0x00
     - [3:0] sequencer state (0 off, 1 bias, 2 trim, 3 and 4 search, 5 second trim, 6 and 7 verify,
       8 run, 9 hold, 10 failed)
   * - 7
     - trips
     - r, w clears
     - 0x00
     - window trips acted on, saturating at 255
   * - 8, 9
     - count
     - r
     - 0x00
     - last window count, [7:0] and [9:8]
   * - 10, 11
     - lock value
     - r
     - 0x00
     - difference counter at the last lock, [7:0] and [9:8]

The rows of section 6 hold with amp at its reset value of 8. At that code the amplitude trim leaves tail
codes 6 to 7 at fast, 8 to 10 at typical and 14 to 17 at slow over the bands that each corner can choose
(section 7.3), and the pump code follows them (section 5.1). Another amp code moves the calibrated tail
code and with it Kvco and the pump code, and the rows are not given for it.

5.3 Cold start
--------------

A cold start begins when rst_n is released, when reset mode is left, and on loss of lock with
auto-recalibration set. Its steps and their budget in clk cycles of 16 ns are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 54 12 14

   * - Step
     - Action
     - clk cycles
     - Time (µs)
   * - 1
     - osc_en, preset and settle high, band 8, tail 16; bandgap and bias settle
     - 188
     - 3.01
   * - 2
     - amplitude trim, five bits of tail by successive approximation against amp_hi
     - 155
     - 2.48
   * - 3
     - band search, four count windows of 256 clk cycles at vmid with settle low
     - 1056
     - 16.90
   * - 4
     - second amplitude trim with settle high, then one verify window with settle low
     - 419
     - 6.70
   * - 5
     - pump_en high and preset low; the loop acquires (a budget, not a fixed wait)
     - 125
     - 2.00
   * - 6
     - lock test over 128 cycles
     - 128
     - 2.05
   * -
     - total
     - 2071
     - 33.14
   * - 7
     - only with vctrl outside vlo to vhi when the lock test passes: band stepped toward the centre,
       then steps 5 and 6 again
     - 253
     - 4.05
   * -
     - total with step 7
     - 2324
     - 37.18

The first lock after a calibration is flagged only with vctrl between vlo and vhi, so the drift
after calibration starts from inside that range and the window trip in track follows it.
The time from cold start to the lock flag, with the logic's RTL in Icarus around the plant fitted at
each corner, is the row ``cold_start`` of section 6.1 (31.38 to 32.13 µs against 40 µs, bench
``model``, CI run of commit c5a798d). The lock test
passes when the difference counter stays within ±1 for 128 clk cycles with phase_wide low, and the
outputs are valid while lock is high.

6 Results
=========

Every figure of this section comes from the ``signoff run`` of one clean-clone CI run, ``.ci/run`` on
commit c5a798d with an empty HOME, unless a row says otherwise. The source of each figure is given as
follows:

- "schematic": transistor-level netlists with estimated wire loads and junction areas from the device
  geometry.
- "divider extracted": the CML divider simulated from its drawn layout (wiring capacitance, fingers
  grouped per device as "PATIQ divider layout, cml_div2", section 7 describes).
- "model": the phase-domain model of "PATIQ phase-domain model" on block figures measured in the same
  run at the same corner.
- "estimate": phase noise and random jitter, which are estimates from simulated sensitivities
  (impulse sensitivity function, loop transfer) and device noise from ``.noise``. ngspice has no
  periodic noise analysis and its devices are silent in transient, so no jitter figure here comes from
  a transient.
- "RTL": the logic's RTL in Icarus, alone or around the behavioural plant.
- "layout (stock flow)": the logic's routed layout from the kit's stock OpenROAD flow, timed at the
  flow's own slow and fast corners.

A dash marks a corner at which the row does not apply or the figure was not run, and "not measured" a
corner that the row judges and the run has no figure for. Corners outside a row's own are printed by
the same testbench run and are not judged. The committed plots of the lock transient and the tuning
curves were drawn from the run of commit 5089b7a, before the loop's re-centre and the loop bench's
two-run form, and those of the loop model from the model bench runs that regenerated the fits after the
re-centre (``signoff sim signoff/patiq.toml model --corner CORNER``, commit 18f5c7d); the phase noise
plot is drawn from the run of commit 02232a7.

.. rows run begin

The tables of sections 6.1 to 6.3 are written by ``python3 -m patiq_bench.datasheet`` from the CI run of
commit c5a798d.

.. rows run end

6.1 Rows of the specification
-----------------------------

The binding rows of the specification are given in the following table, with the figure at each corner
and the testbench that made it.

.. spec rows table begin

.. Written by python3 -m patiq_bench.datasheet from the CI run of commit c5a798d.
   Do not edit it by hand.

.. list-table::
   :header-rows: 1
   :widths: 14 24 11 9 9 9 7 8 9

   * - Row
     - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Unit
     - Bench
     - Source
   * - range_low
     - Lowest frequency of the lowest band over vctrl 0.35 to 0.80 V
     - ≤ 7.68
     - 7.269
     - 6.985
     - 7.577
     - GHz
     - ``vco``
     - schematic, divider extracted
   * - range_high
     - Highest frequency of the highest band over vctrl 0.35 to 0.80 V
     - ≥ 8.0
     - 8.485
     - 8.155
     - 8.827
     - GHz
     - ``vco``
     - schematic, divider extracted
   * - band_overlap
     - Least overlap of adjacent bands
     - ≥ 0.25
     - 1.127
     - 0.602
     - 1.501
     - steps
     - ``vco``
     - schematic, divider extracted
   * - phase_noise
     - Oscillator phase noise at 1 MHz from 8.0 GHz, judged at slow
     - ≤ −102
     - (−113.5)
     - −114.0
     - (−113.8)
     - dBc/Hz
     - ``vco_pn``
     - estimate, divider extracted
   * - jitter
     - Random jitter, 10 kHz to 100 MHz at the 4 GHz output, judged at typical
     - ≤ 1.5
     - 0.375
     - (0.505)
     - (0.336)
     - ps rms
     - ``model``
     - estimate (model), divider extracted
   * - spur
     - Reference spur at 8 GHz
     - ≤ −42
     - −80.9
     - −67.6
     - −84.3
     - dBc
     - ``pump``
     - schematic, divider extracted
   * - bandwidth_low
     - Least loop bandwidth over every band the search can choose
     - ≥ 3.5
     - 3.732
     - 3.898
     - 3.856
     - MHz
     - ``model``
     - model, divider extracted
   * - bandwidth_high
     - Greatest loop bandwidth over every band the search can choose
     - ≤ 7.0
     - 6.375
     - 5.895
     - 6.209
     - MHz
     - ``model``
     - model, divider extracted
   * - phase_margin
     - Least phase margin over every band the search can choose
     - ≥ 55
     - 57.62
     - 55.83
     - 57.91
     - °
     - ``model``
     - model, divider extracted
   * - quadrature
     - Quadrature error at the loaded outputs, worst of 20 mismatch samples, untrimmed
     - ≤ 3.0
     - 10.74 (missed)
     - –
     - –
     - °
     - ``quad``
     - schematic, divider extracted
   * - cold_start
     - Cold start to lock, with band search and amplitude trim
     - ≤ 40
     - 31.38
     - 32.08
     - 32.13
     - µs
     - ``model``
     - model with the logic's RTL, divider extracted
   * - power
     - Power in lock at typical, outputs loaded with 50 fF, with the logic's power from its netlist
     - ≤ 36
     - 18.59
     - (16.27)
     - (21.54)
     - mW
     - ``loop``
     - schematic, divider extracted
   * - lock_typical
     - Closed loop settling a 100 ps error with every block on transistors but the oscillator and
       dividers, worst \|fb − ref\| at the PFD's buffered inputs over the last 20 reference cycles,
       typical
     - ≤ 10
     - 5.692
     - (6.607)
     - (8.084)
     - ps
     - ``loop``
     - schematic, behavioural oscillator and dividers
   * - lock_corners
     - The same at every corner
     - ≤ 10
     - 5.692
     - 6.607
     - 8.084
     - ps
     - ``loop``
     - schematic, behavioural oscillator and dividers
   * - model_agreement
     - Model against transistors on the response to a 100 ps phase step, worst difference as a share of
       the step
     - ≤ 20
     - 5.22
     - 1.93
     - 5.06
     - %
     - ``loop``
     - model and schematic, behavioural oscillator and dividers
   * - logic_bench
     - Self-checking logic bench around the model, with a calibration that cannot succeed, failed checks
       of 134
     - 0
     - 4 (missed)
     - –
     - –
     -
     - ``logic``
     - RTL around the plant
   * - logic_reset
     - Reset test in Icarus, outputs unknown after reset
     - 0
     - 0
     - –
     - –
     -
     - ``logic``
     - RTL in Icarus
   * - logic_route
     - Routing and antenna violations after the stock flow
     - 0
     - 0
     - –
     - –
     -
     - ``flow``
     - layout (stock flow)
   * - logic_slack
     - Worst setup or hold slack at the flow's slow and fast corners, 5 % derate
     - ≥ 0
     - 0.115
     - –
     - –
     - ns
     - ``flow``
     - layout (stock flow)

.. spec rows table end

The row ``logic_bench`` missed in that run, because its case ``calibrate_cold_run_hot`` took the typical
fit 67 K from its own temperature at 2 mV/K. Commit 06ea7d6 gives the case the fit measured at −40 °C,
and the bench ``logic`` then passes all 167 checks (``signoff sim signoff/patiq.toml logic``).

Figures in parentheses are printed by the same run at a corner the row does not judge. The quadrature
row was run at typical alone, as a mismatch run of 20 samples whose errors span 1.91 to 10.74°, and 15
samples lie above 3°. The logic bench runs its cases on the test fits typed from the first-cut block
figures (``tests/cases/``), not on the fits of this run.

The rows ``logic_route`` and ``logic_slack`` are judged by the bench ``flow`` on the final layout of the
kit's stock OpenROAD flow, which CI builds beside the unit tests (274 s in this run). The layout has no
routing or antenna violation, and its least slack is the fast corner's hold of 0.116 ns ("patiq_ctrl,
start-up and lock logic", section 6). The power figure holds every transistor supply of the core over
the ten reference cycles of the loop bench's transistor run in lock (schematic, divider extracted), with the four outputs loaded and
the divider's 1.2 times larger latch current in it, plus the logic's power from its routed netlist at
62.5 MHz. At typical the core draws 16.15 mW and the logic 2.14 mW. At slow and fast the bench takes the
logic's power at the flow's slow and fast corners (1.70 and 2.68 mW).

6.2 Stretch rows
----------------

The specification's two stretch rows are printed and gate nothing. Their figures are given in the
following table.

.. stretch rows table begin

.. Written by python3 -m patiq_bench.datasheet from the CI run of commit c5a798d.
   Do not edit it by hand.

.. list-table::
   :header-rows: 1
   :widths: 14 24 11 9 9 9 7 8 9

   * - Row
     - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Unit
     - Bench
     - Source
   * - jitter_stretch
     - Random jitter, 10 kHz to 100 MHz at 4 GHz, judged at typical
     - ≤ 1.2
     - 0.375
     - (0.505)
     - (0.336)
     - ps rms
     - ``model``
     - estimate (model), divider extracted
   * - tail_upconversion
     - Tail noise upconverted below the oscillator's total phase noise at 1 MHz
     - ≥ 6
     - 7.12
     - 8.86
     - 6.29
     - dB
     - ``vco_pn``
     - estimate, divider extracted

.. stretch rows table end

The jitter stretch row is met with a margin of 3.2 times. The tail upconversion row is missed at fast
(section 9).

6.3 Rows of the project's own
-----------------------------

The project adds rows of its own for each block, held in ``signoff/parts/``. They are given in the
following table. A figure given as a range is the span over the row's supplies or, for the comparator,
the mean less and plus three sigma of 12 mismatch samples.

.. own rows table begin

.. Written by python3 -m patiq_bench.datasheet from the CI run of commit c5a798d.
   Do not edit it by hand.

.. list-table::
   :header-rows: 1
   :widths: 15 27 11 10 10 10 6 11

   * - Row
     - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Unit
     - Bench, source
   * - band_coverage
     - Least tuning range of any band over the pump's window, in local band steps
     - ≥ 1.6
     - 2.199
     - 1.658
     - 2.642
     - steps
     - ``vco``, schematic, divider extracted
   * - vctrl_drift
     - Largest move of the locked vctrl between −40 and 125 °C after one calibration at vmid
     - ≤ 80
     - 71.84
     - 49.55
     - 67.16
     - mV
     - ``vco``, schematic, divider extracted
   * - peak_load
     - Power the peak detector draws from an 8 GHz tank swing of 0.25 to 0.70 V a side, against the
       coil's own loss
     - ≤ 2
     - 0.052
     - 0.049
     - 0.058
     - %
     - ``vco_peak``, schematic
   * - band_step
     - Capacitance step between adjacent band codes farthest from the mean step, as a share of it, 8 GHz
       at vmid
     - 0.7 to 1.3
     - 1.07
     - 1.06
     - 1.08
     - mean steps
     - ``bank``, schematic
   * - varactor_pole
     - Pole of the varactor control node, from vctrl
     - ≥ 300
     - 418.8
     - 359.6
     - 491.1
     - MHz
     - ``vco_node``, schematic
   * - tail_filter
     - Corner of the tail-gate noise filter with settle low
     - ≤ 100
     - 38.39
     - 32.03
     - 45.39
     - kHz
     - ``vco_node``, schematic
   * - tail_bypass_settle
     - Tail gates within 1 % of final after en and the reference rise, settle high
     - ≤ 1
     - 0.209
     - 0.351
     - 0.135
     - µs
     - ``vco_node``, schematic
   * - varactor_bias_settle
     - Varactor gate bias within 2 mV of final after the reference rises, settle high
     - ≤ 2
     - 0.750
     - 1.059
     - 0.522
     - µs
     - ``vco_node``, schematic
   * - tail_reach
     - Amplitude at the highest oscillating tail code
     - ≥ 989
     - 1876.5
     - 1472.9
     - 2106.2
     - mV
     - ``technique``, schematic, divider extracted
   * - tail_reserve
     - Tail codes between the budget's choice and the DAC's top code 31
     - ≥ 1
     - 24
     - 16
     - 26
     - codes
     - ``technique``, schematic, divider extracted
   * - tspc_toggle
     - Output period over clock period of a TSPC stage at 5 GHz, loaded by the next stage
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     -
     - ``tspc``, schematic
   * - tspc_toggle_low
     - As tspc_toggle, from a start with q and qb low
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     -
     - ``tspc``, schematic
   * - tspc_toggle_high
     - As tspc_toggle, from a start with q and qb high
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     -
     - ``tspc``, schematic
   * - tspc_power
     - Supply power of one TSPC stage at 4 GHz, loaded by the next stage
     - ≤ 0.4
     - 0.165
     - 0.145
     - 0.185
     - mW
     - ``tspc``, schematic
   * - pfd_reset
     - Width of the flip-flops' reset pulse (rb low at vdd/2), ref and fb in phase
     - 80 to 150
     - 159.2 (missed)
     - 227.3 (missed)
     - 114.2
     - ps
     - ``pfd``, schematic
   * - pfd_zero
     - Offset between ref_buf and fb_buf where the net pump charge crosses zero, vctrl at 0.575 V
     - within ±5
     - +0.39
     - +0.22
     - +1.01
     - ps
     - ``pfd``, schematic
   * - phase_wide_fire
     - Narrowest up or dn pulse during which phase_wide rises
     - ≤ 900
     - 664.2
     - 855.2
     - 534.3
     - ps
     - ``phase_wide``, schematic
   * - phase_wide_silent
     - Widest pulse that leaves phase_wide low, less the in-phase pulse
     - ≥ 150
     - 324.4
     - 379.3
     - 268.8
     - ps
     - ``phase_wide``, schematic
   * - phase_wide_hold
     - Time phase_wide stays high after the last wide pulse
     - ≥ 18
     - 29.14
     - 35.55
     - 23.46
     - ns
     - ``phase_wide``, schematic
   * - filter_r
     - Series R of the loop filter
     - 6.8 to 9.2
     - 7.906
     - 8.860
     - 7.060
     - kΩ
     - ``lf``, schematic
   * - filter_c1
     - Series C1 of the loop filter
     - 21.6 to 32.4
     - 28.12
     - 30.94
     - 25.31
     - pF
     - ``lf``, schematic
   * - filter_c2
     - Shunt C2 of the loop filter
     - 0.28 to 0.42
     - 0.376
     - 0.413
     - 0.340
     - pF
     - ``lf``, schematic
   * - preset_vmid
     - Distance of vctrl from vmid after 1 µs of preset, from 0 V and from vdd
     - ≤ 10
     - 2.17
     - 6.61
     - 1.68
     - mV
     - ``cp``, schematic
   * - pump_match
     - Worst up/dn current mismatch over vctrl 0.35 to 0.80 V at 25 µA into ibias (icp code 0)
     - ≤ 2
     - 0.067
     - 0.168
     - 0.033
     - %
     - ``cp``, schematic
   * - pump_current
     - Pump current at vctrl 0.575 V for 25 µA into ibias
     - 225 to 275
     - 255.2
     - 227.9
     - 265.7
     - µA
     - ``cp``, schematic
   * - pump_phase_charge
     - Worst net charge a reference cycle over Icp, ref and fb in phase, vctrl 0.35 to 0.80 V
     - ≤ 3
     - 3.84 (missed)
     - 15.25 (missed)
     - 4.64 (missed)
     - ps
     - ``cp``, schematic
   * - pump_replica_margin
     - Phase margin of the replica amplifier's loop, worst of three vctrl
     - ≥ 45
     - 87.9
     - 87.2
     - 90.5
     - °
     - ``cp``, schematic
   * - pump_enable_kick
     - Move of vctrl's mean across the rise of pump_en, ref and fb in phase, first enable and return from
       hold
     - ≤ 5
     - 0.92
     - 0.71
     - 1.19
     - mV
     - ``enable_kick``, schematic
   * - bandgap_low_supply
     - Bandgap output at a 1.08 V supply, loaded by the bias block
     - 0.588 to 0.612
     - 0.6006
     - 0.5977
     - 0.6052
     - V
     - ``bandgap``, schematic
   * - bandgap_start
     - Bandgap within 1 % of final from the start of a 1 µs supply ramp
     - ≤ 3
     - 1.005
     - 1.015
     - 1.000
     - µs
     - ``bandgap``, schematic
   * - vmid_centre
     - vmid less 0.575 V, at 1.14, 1.2 and 1.26 V
     - within ±5
     - −0.25 to +0.07
     - −1.60 to +0.23
     - +1.18 to +3.17
     - mV
     - ``bias``, schematic
   * - window_symmetry
     - vhi + vlo − 2·vmid, at 1.14, 1.2 and 1.26 V
     - within ±5
     - < 0.001
     - < 0.001
     - < 0.001
     - mV
     - ``bias``, schematic
   * - icp_base
     - Pump reference current into a diode load at trim code 0, the base the trim codes were centred on,
       at each supply
     - 20 to 31
     - 25.16 to 25.23
     - 22.37 to 22.38
     - 28.34 to 28.56
     - µA
     - ``bias``, schematic
   * - comp_offset_low
     - Comparator offset at vdd − 0.85 V common mode
     - within ±10
     - −5.82 to +5.79
     - −6.22 to +5.99
     - −5.96 to +5.68
     - mV
     - ``comp``, schematic
   * - comp_offset_mid
     - Comparator offset at vdd − 0.625 V common mode
     - within ±10
     - −3.28 to +3.56
     - −3.45 to +3.82
     - −3.04 to +3.32
     - mV
     - ``comp``, schematic
   * - comp_offset_high
     - Comparator offset at vdd − 0.40 V common mode
     - within ±10
     - −5.28 to +7.26
     - −5.55 to +7.26
     - −4.87 to +6.70
     - mV
     - ``comp``, schematic
   * - wcomp_offset_low
     - Window comparator offset at 0.35 V common mode, below vlo, mean and three sigma of the mismatch
       run
     - within ±10
     - −4.562 to +4.003
     - −4.041 to +4.266
     - −5.222 to +3.979
     - mV
     - ``wcomp``, schematic
   * - wcomp_offset_mid
     - Window comparator offset at 0.575 V common mode, where its two input pairs hand over, mean and
       three sigma of the mismatch run
     - within ±10
     - −4.484 to +4.387
     - −4.391 to +4.664
     - −4.405 to +4.135
     - mV
     - ``wcomp``, schematic
   * - wcomp_offset_high
     - Window comparator offset at 0.80 V common mode, above vhi, mean and three sigma of the mismatch
       run
     - within ±10
     - −3.654 to +4.146
     - −4.366 to +4.756
     - −3.319 to +3.484
     - mV
     - ``wcomp``, schematic
   * - window_decisions
     - Wrong window comparator outputs at the logic's read over ten vctrl levels from 0.30 to 0.85 V,
       each at least 25 mV from vlo or vhi
     - ≤ 0
     - 0
     - 0
     - 0
     - bits
     - ``window``, schematic
   * - comp_kick_charge
     - Peak charge both window comparators draw from vctrl in one clock cycle
     - ≤ 0.5
     - 0.003
     - 0.002
     - 0.006
     - fC
     - ``comp_kick``, schematic
   * - comp_kick_area
     - Largest area of vctrl's excursion in one clock cycle from the comparators' kickback
     - ≤ 2
     - 0.015
     - 0.008
     - 0.035
     - mV ns
     - ``comp_kick``, schematic
   * - lock_bandwidth
     - Loop bandwidth at the nominal lock point, on the effective pump gain and vctrl's whole load
     - ≥ 3.5
     - 6.227
     - 5.884
     - 6.219
     - MHz
     - ``model``, model, divider extracted
   * - trim_rule
     - Tail code that the logic's cold start reaches around the fitted plant, less the code of the model
       bench's trim rule on the same swings
     - ≤ 0
     - 0
     - 0
     - 0
     - codes
     - ``model``, model, divider extracted
   * - loop_count
     - Oscillator cycles in each feedback period over ten reference cycles from lock, the one farthest
       from 32 (run check, transistors)
     - 32 to 32
     - 32
     - 32
     - 32
     - cycles
     - ``loop``, schematic, divider extracted
   * - loop_correction
     - Step of the filter's C1 node toward lock in each of ten reference cycles from lock with fb 50 ps
       late, the least (run check, transistors)
     - ≥ 0
     - 192.6
     - 152.7
     - 235.2
     - uV
     - ``loop``, schematic, divider extracted
   * - div2_fmax
     - Highest input frequency the drawn divider halves, at the least tank swing
     - ≥ 8.8
     - 12.38
     - 9.56
     - 14.44
     - GHz
     - ``div2_fmax``, extracted

.. own rows table end

At icp code 7, which the slow corner takes, up and dn differ by more than 2 % near vctrl 0.80 V.

The comparator's offsets at the worst common mode (vdd − 0.40 V) are 0.99 ± 6.3, 0.85 ± 6.4 and
0.92 ± 5.8 mV as mean ± 3σ at typical, slow and fast. The row ``band_step`` has a bench of its own,
``bank``, which also carries the bank fault (section 7.4).

The drawn divider's row ``div2_fmax`` is signed off by ``signoff/cml_div2.toml``. Its figures come from
that configuration's run in the same CI run, which the generator reads beside the run of
``signoff/patiq.toml``.

7 Further figures
=================

7.1 Closed loop on transistors
------------------------------

The bench ``loop`` measures what the loop needs at its corner, then runs the specification's two-run
form of the closed loop, because the whole transistor deck takes about 50 minutes a corner to settle
(the runs and the method are in "PATIQ phase-domain model", section 6). The settling pair
(``settle_lock``, ``settle_phase``) keeps the bandgap, bias, PFD, wide-pulse detector, pump, filter and
window comparators on transistors, with the oscillator and dividers as one behavioural source fitted to
the oscillator's tuning at the corner. The lock run starts with the first counted reference edge 100 ps
behind fb's first edge at the PFD's buffered inputs and lasts until the sampled-data model has settled
to within 5 ps, plus the 20-cycle hold window. The in-phase run starts with no error and stops at the
model's settling, and the step response is the edge-by-edge difference of the two runs. The ten-cycle
run (``check``) holds the whole transistor deck for ten reference cycles from lock with fb 50 ps late,
at 2.5 ps steps. It counts from fb's second edge, because the divider chain's first output period from
its initial state is not a reference cycle, and its pump_en rises between fb's first two edges, so the
PFD never sees fb's first edge. The settling pair releases pump_en at 1 ns. The reference enters
through 100 Ω with 30 ps edges, and in ``check`` each output carries a 50 fF cap_cmim. The transients
are noiseless, so their phase error is a settling figure, not random jitter. The two-run form's figures
are given in the following table (bench ``loop`` run alone by ``signoff sim`` at each corner, schematic;
the divider is extracted in ``check`` and behavioural in the settling pair).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 10

   * - Figure
     - Typical
     - Slow
     - Fast
     - Unit
   * - Hold error, worst \|fb − ref\| over the last 20 cycles (``settle_lock``)
     - 5.842
     - 7.449
     - 8.141
     - ps
   * - Mean error over the hold window (``settle_lock``)
     - 4.89
     - 6.60
     - 7.13
     - ps
   * - Drift over the hold window (``settle_lock``)
     - −0.0666
     - −0.0703
     - −0.0874
     - ps a cycle
   * - Model against the step response, worst difference (``settle_lock`` less ``settle_phase``)
     - 5.08
     - 2.11
     - 4.66
     - %
   * - Residual of the step fitted in the model's structure, gain
     - 1.0926
     - 1.0402
     - 1.0845
     -
   * - Tuning fit: frequency at the lock point, slope, curvature
     - 7.99998, 454.52, −202.9
     - 7.99946, 316.75, −117.8
     - 7.99985, 502.78, 344.4
     - GHz, MHz/V, MHz/V²
   * - Tuning fit: worst residual of the five tones
     - 14.3
     - 9.1
     - 66.5
     - kHz
   * - Oscillator cycles in each fb period, farthest from 32 (``check``)
     - 32
     - 32
     - 32
     -
   * - Error at the first and the last of the ten cycles (``check``)
     - 50.39, 12.19
     - 50.40, 17.38
     - 50.41, 10.63
     - ps
   * - Least step of the filter's C1 node toward lock (``check``)
     - 211.34
     - 181.99
     - 247.24
     - µV
   * - Power in lock: supplies (``check``) plus logic
     - 18.135
     - 16.713
     - 20.973
     - mW
   * - Hold error in the full form (``loop_closed``)
     - 4.476
     - 7.600
     - 7.265
     - ps
   * - Model against the step response in the full form
     - 4.16
     - 1.17
     - 4.42
     - %
   * - Power in the full form (``loop_closed``, hold window)
     - 18.119
     - 16.708
     - 20.955
     - mW
   * - MOSFETs: whole deck, settling deck
     - 415, 223
     - 415, 223
     - 415, 223
     -
   * - CPU time of the bench's child processes
     - 18.2
     - 22.4
     - 16.4
     - min
   * - Wall time of the bench, two ngspice runs at a time
     - 10.0
     - 12.1
     - 9.5
     - min

The full form's rows come from ``signoff sim`` of the same bench in its full form at commit 8b3fbeb,
the commit before the two-run form. The wall times are those of runs on 8 shared cores. At typical the
bench took 10.0 minutes after the three full-form runs had finished (13.6 minutes while their six
ngspice runs shared the cores), at slow 12.1 minutes beside them, and at fast 9.5 minutes after them.
The lock point and the model's measurements take about 7 of those minutes and the settling pair about
3.5. The fast run ordered the tuning fit and the settling deck's free run behind the varactor node in
the measuring lane, which changes no figure.

``make loop`` runs the full form (``LOOP_FORM=full``), in which the whole transistor deck makes the
settling pair (``loop_closed``, ``loop_phase``). Its figures are given in the following table (CI run of
commit 5089b7a, schematic, divider extracted, unless the row says model).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 10

   * - Figure
     - Typical
     - Slow
     - Fast
     - Unit
   * - Mean error over the hold window
     - 4.31
     - 6.67
     - 6.59
     - ps
   * - Drift over the hold window
     - −0.054
     - −0.085
     - −0.065
     - ps a cycle
   * - Residual of the step fitted in the model's structure, share of the model's gain
     - 1.079
     - 1.024
     - 1.096
     -
   * - Residual of the step fitted in the model's structure, extra lag
     - 1.54
     - 0.54
     - 1.87
     - ns
   * - Simulated time, lock run and in-phase run
     - 397, 317
     - 472, 392
     - 396, 316
     - ns
   * - Time steps, lock run and in-phase run
     - 159,876, 127,596
     - 190,262, 157,930
     - 159,531, 127,247
     -
   * - CPU time of the lock and in-phase runs together
     - 43.7
     - 51.6
     - 42.7
     - min
   * - Lock point: band, pump code
     - 5, 3
     - 1, 7
     - 9, 0
     -
   * - Lock point: vctrl
     - 0.567
     - 0.575
     - 0.513
     - V
   * - Lock point: Kvco
     - 454
     - 316
     - 499
     - MHz/V
   * - Lock point: pump's DC current, up leg
     - 304.1
     - 316.0
     - 295.0
     - µA
   * - Lock point: effective PFD-pump gain, slope of charge against phase error
     - 277.4
     - 290.0
     - 262.3
     - µA
   * - Lock point: comparators' branch on vctrl, R and C
     - 93.6, 2.12
     - 105.2, 2.33
     - 83.2, 1.92
     - kΩ, pF
   * - Lock point: phase margin (model)
     - 60.6
     - 60.0
     - 61.4
     - °
   * - Lock point: bandwidth (model, row ``lock_bandwidth``)
     - 6.777
     - 5.535
     - 6.325
     - MHz

The loop deck holds 399 MOSFET instances, 386 of them in the schematics and 13 in the extracted divider,
whose 69 fingers are grouped per device with ``m`` (its 14 dummies carry no current and are left out).
The CPU times above are those of the CI run of commit 5089b7a (8 cores, shared by every testbench of
the run and, in its first 10 minutes, by two other ngspice processes). The same decks took 50.3, 56.8
and 48.5 CPU minutes in the CI run of commit b786f53 and 46.9, 54.0 and 45.6 minutes in that of commit
f958552, against 58.1, 66.8 and 56.7 minutes with every finger a device of its own (CI run of commit
79df81f). The simulated times and time steps of the runs of commits b786f53 and 5089b7a are the same.
These full-form figures predate the loop's re-centre for the window comparators' own cell. The full form
on the re-centred design (commit 8b3fbeb, one ``signoff sim`` run a corner) held within 4.476, 7.600 and
7.265 ps at typical, slow and fast, with a step mismatch of 4.16, 1.17 and 4.42 % ("PATIQ design
review of the plan", section 10).

The lock transient at typical is plotted below (bench ``loop``, typical, schematic, divider extracted,
CI run of commit 5089b7a, whose lock figures repeat those of the run of commit b786f53). ``make loop`` draws it
with ``python -m patiq_bench.plots lock`` from the bench's folder.

.. image:: plots/lock_typical.png

7.2 Loop model and noise
------------------------

The bandwidth at every lock point, with vlo and vhi marked, and the 100 ps phase step at the nominal lock
point are plotted for each corner below (bench ``model``, model on blocks with the divider extracted,
the runs that regenerated the fits after the loop's re-centre, commit 18f5c7d). ``make fits`` draws them with ``python -m patiq_bench.plots model``.

.. image:: plots/model_typical.png

The plots ``doc/plots/model_slow.png`` and ``doc/plots/model_fast.png`` show the same at slow and fast.

The jitter is the square root of the integral of S_φ(f) = 2·L(f) from 10 kHz to 100 MHz at the 4 GHz
output, at the lock point where it is largest. Every term is an estimate from simulated sensitivities
and device noise, or a stated floor of −150 dBc/Hz, and none comes from a transient. The terms printed
by the bench ``model`` at each corner are given in the following table (estimate, model, CI run of
commit 02232a7).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - Typical
     - Slow
     - Fast
     - Unit
   * - Oscillator (impulse sensitivity and ``.noise``)
     - 0.0473
     - 0.0456
     - 0.0472
     - ps rms
   * - Pump and bias (``.noise``, times the share of the cycle the pump is on)
     - 0.3509
     - 0.4889
     - 0.3159
     - ps rms
   * - Filter resistor
     - 0.0608
     - 0.0620
     - 0.0558
     - ps rms
   * - Reference (−150 dBc/Hz at 250 MHz, stated)
     - 0.0845
     - 0.0731
     - 0.0854
     - ps rms
   * - Feedback divider and PFD inputs (−150 dBc/Hz at 250 MHz, stated estimate)
     - 0.0845
     - 0.0731
     - 0.0854
     - ps rms
   * - Quadrature divider and converters (−150 dBc/Hz at 4 GHz, stated estimate)
     - 0.0178
     - 0.0178
     - 0.0178
     - ps rms
   * - Total
     - 0.3790
     - 0.5059
     - 0.3465
     - ps rms
   * - Band of the worst lock point
     - 5
     - 1
     - 10
     -

The phase noise at the output at typical, split by source, is plotted below. The figure is an estimate
(model) from the CI run of commit 02232a7, at the worst lock point (band 5, vctrl 0.473 V). It is drawn
by ``python -m patiq_bench.plots noise`` (``make plots RUN=folder RUN_NAME="CI run of commit 02232a7"``)
from the committed model code, the bench ``model``'s fit, log and pump noise, and the bench
``vco_pn``'s oscillator spectrum at typical. The bench ``model`` does not keep its own oscillator
spectrum, so the plot takes that of the bench ``vco_pn``, which runs the same function at band 5 and
vctrl 0.5669 V against the model's 0.5672 V. Before it draws, the generator integrates each plotted
spectrum from 10 kHz to 100 MHz and stops unless every term and the total agree with the run's printed
figures, and for this run they agree to the last printed digit (0.3790 ps in total).

.. image:: plots/noise_typical.png

The pump's term is 86 % of the total in power (0.3509 of 0.3790 ps). Inside the loop's bandwidth the
pump's flicker noise, which reaches vctrl while up and dn are both on, sets the output's phase noise
(about −97 dBc/Hz at 10 kHz in the plot).

7.3 Oscillator and amplitude budget
-----------------------------------

The amplitude budget's choice at each corner, the tail code that the amplitude trim reaches with amp at its
reset value of 8, and the oscillator's phase noise at the trimmed code are given in the following table
(benches ``technique``, ``vco_pn`` and ``vco``, CI run of commit c5a798d, schematic, divider extracted, phase
noise an estimate). The chip runs at the trimmed code, and the budget's choice is the reference that the
trim's target was set against.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 10

   * - Figure
     - Typical
     - Slow
     - Fast
     - Unit
   * - Tail code chosen by the amplitude budget
     - 7
     - 15
     - 5
     -
   * - Tail current at the chosen code
     - 4.13
     - 6.12
     - 3.84
     - mA
   * - Differential amplitude at the chosen code
     - 798
     - 1036
     - 798
     - mV
   * - Tail codes that the trim leaves over the 16 bands, amp 8
     - 7 to 11
     - 13 to 25
     - 4 to 7
     -
   * - Tail code that the trim leaves at the band holding 8.0 GHz, and that band
     - 8, band 5
     - 14, band 1
     - 6, band 9
     -
   * - Differential amplitude at that code
     - 947
     - 1182
     - 885
     - mV
   * - Amplitude at the highest tail code (row ``tail_reach``)
     - 1876.5
     - 1472.9
     - 2106.2
     - mV
   * - Tail codes above the budget's choice (row ``tail_reserve``)
     - 24
     - 16
     - 26
     - codes
   * - Oscillator phase noise at 1 MHz from 8.0 GHz at the trimmed code (row ``phase_noise`` at slow)
     - −113.5
     - −114.0
     - −113.8
     - dBc/Hz
   * - Tail share below the total at 1 MHz at the trimmed code (stretch row ``tail_upconversion``)
     - 7.12
     - 8.86
     - 6.29
     - dB
   * - VCO range over vctrl 0.35 to 0.80 V, 16 bands at their trimmed codes
     - 7.269 to 8.485
     - 6.985 to 8.155
     - 7.577 to 8.827
     - GHz

At fast the pair's gate conductance at the chosen code 5 is 37 ppm of the rest of the tank's, inside the
budget's resolution of 3e-4, so the budget takes Q_T as infinite and the loaded Q as the rest's 7.84
("Amplitude-optimal tank bias", section 1). At typical and slow the share is 306 and 1348 ppm, and Q_T is
resolved.

The tuning curves of the 16 bands at typical are plotted below (bench ``vco``, typical, schematic,
divider extracted, CI run of commit 5089b7a, every band at the budget's tail code), drawn by ``python -m patiq_bench.plots tuning`` from the
bench's folder. The grey band is 7.68 to 8.0 GHz.

.. image:: plots/tuning_typical.png

7.4 The CI run
--------------

The clean-clone CI run of commit 02232a7 (``.ci/run``, empty HOME, 8 cores, nothing else running) ended
with exit 0. ``signoff/cml_div2.toml`` gave SIGNOFF PASS and ``signoff/patiq.toml`` SIGNOFF OPEN, with
61 of 64 rows passed, the three missed rows (quadrature, pfd_reset and pump_phase_charge) pending, and
its four faults caught. The run took 77.1 minutes of wall time (the ``signoff run`` of the rows 59.1
minutes, its faults 13.9), against the 30-minute aim and the 120-minute limit. The logic's flow runs
beside the unit tests and took 217 s. The loop bench's two-run form took 965, 948 and 919 s of wall time
at typical, slow and fast (1032, 1062 and 1006 CPU s of its ngspice runs), where the full form's pairs
took 46 to 54 CPU minutes a corner in earlier runs, but the rows' wall time fell only from 61.9 minutes
(CI run of commit 5089b7a, shared with two other ngspice processes in its first 10 minutes) to 59.1: the
other testbenches now set it, chiefly the bench ``model`` and the tail-code budget that each of seven
testbenches runs again at every corner (5.4 CPU minutes in one ``signoff sim`` run of the bench
``technique`` at typical), because testbenches share no results. The CPU total of the run was not
recorded.

The faults of the run and what caught them are given in the following table. The layout fault belongs
to ``signoff/cml_div2.toml``, the other four to ``signoff/patiq.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Fault
     - Caught by
     - Figures with the fault
   * - ``layout_load_via`` (the loads' lower Via2 left out)
     - LVS of ``cml_div2``
     - every output lacks one rppd end (19 nets in the layout, 15 in the schematic)
   * - ``logic_lock_window`` (lock test at ±2)
     - row ``logic_bench``
     - 1 failed check
   * - ``pump_mirror_half`` (pump reference mirror at half width)
     - own row ``icp_base``
     - 11.21 to 14.31 µA at every corner and supply against 20 to 31 µA
   * - ``filter_r_wide`` (loop filter resistor drawn 2 µm wide)
     - row ``lock_bandwidth`` (model)
     - 3.273 MHz at slow against 3.5 MHz, the other corners up to 3.997 MHz
   * - ``bank_bits_swapped`` (bank bits 1 and 2 on each other's band line)
     - own row ``band_step``
     - −3.00 mean steps at every corner (−2.9979 to −2.9965) against 0.7 to 1.3

8 Drawn divider
===============

``cml_div2`` is drawn in Magic by ``layout/cml_div2.tcl`` and signed off by ``signoff/cml_div2.toml``
(kind analog). The figures of the drawn cell are given in the following table (CI run of commit
5089b7a, extracted).

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Figure
     - Value
     - Unit
   * - Size, area
     - 47.1 by 36.1, 1699.5
     - µm, µm²
   * - DRC in the kit's KLayout deck
     - no violation
     -
   * - LVS against the schematic
     - 21 devices and 9 ports match
     -
   * - Extracted wiring capacitance, every net
     - 104.9
     - fF
   * - Highest input frequency halved (row ``div2_fmax``), typical, slow, fast
     - 12.38, 9.56, 14.44
     - GHz

The drawn divider moves the figures below against its schematic, at typical unless the row says
otherwise. Both columns have the divider's final sizes and the same converters. The ``div2`` and
``div2_fmax`` figures come from ``signoff sim`` runs of those testbenches with and without
``--schematic`` (commit c17cb85), the quadrature figures from ``signoff sim signoff/patiq.toml quad
--samples 20`` on the schematic and from the CI run of commit 5089b7a on the extracted divider, and the
lock point from that CI run (extracted) and a ``signoff sim --schematic`` run of ``loop``, stopped
after the lock point and before its transistor decks, so the schematic's static error was not measured.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16 14 8

   * - Figure
     - Schematic
     - Extracted
     - Unit
     - Bench
   * - Divider delay, clock crossing to output crossing
     - 22.02
     - 25.83
     - ps
     - ``div2``
   * - Divider input capacitance, each tank node
     - 27.86
     - 34.38
     - fF
     - ``div2``
   * - Divider output swing
     - 0.460
     - 0.428
     - V
     - ``div2``
   * - Highest input frequency halved, typical, slow, fast
     - 14.72, 11.53, 16.97
     - 12.38, 9.56, 14.44
     - GHz
     - ``div2_fmax``
   * - Quadrature error, worst of 20 mismatch samples
     - 8.53
     - 10.74
     - °
     - ``quad``
   * - Lock point: band, vctrl, Kvco
     - 5, 0.501, 483
     - 5, 0.567, 454
     - –, V, MHz/V
     - ``loop``
   * - Model bandwidth at the lock point
     - 7.208
     - 6.777
     - MHz
     - ``loop``

With the fingers grouped, each device of the divider draws one length and width in the mismatch run, as
a schematic device does, so the extracted quadrature figure rose from 10.17° (fingers drawn one by one)
to 10.74°. The floorplan, matching and the per-net wiring are described in "PATIQ divider layout,
cml_div2", and the layout is plotted below, drawn by ``layout/plot.py`` from the GDS (``make plots``).

.. image:: plots/layout_cml_div2.png
   :width: 600

9 What is not met
=================

signoff gives SIGNOFF OPEN while items stand in ``signoff/pending``, which holds each with its full
reason and its attempts. The missed rows of the specification are given in the following table with the
best figure of the committed design (CI run of commit 02232a7, where the row has a bench in it).

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Row
     - Best figure, limit
     - Reason
   * - quadrature
     - 10.74° at typical against 3° (4.04° in the best converter tried)
     - After three recorded attempts the row is out of reach with the converter rules, because the
       divider alone takes 2.12 to 2.30° of the 3° and no CMOS end with its PMOS at 0.2 µm reaches the
       rails at 4 GHz at slow.
   * - pfd_reset
     - 159.2, 227.3 and 114.2 ps against 80 to 150 ps
     - Gate delay spreads 1.9 times from fast to slow, and the three NAND stages of the reset loop alone
       take 72 ps at fast and 141 ps at slow, so no sizing fits both ends (third attempt).
   * - pump_phase_charge
     - 3.84, 15.25 and 4.65 ps against 3 ps
     - At the top of the window at slow the dn switch has little gate drive left, and the dn drive is
       trimmed for the balance at 0.575 V that the row ``pfd_zero`` judges (third attempt).

The stretch row ``tail_upconversion`` is met at every corner, 6.29 dB at fast at the tail code that the
trim leaves there (bench ``vco_pn``, CI run of commit c5a798d, estimate).

The open items of ``signoff/pending`` that are not rows are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Item
     - Best figure
     - Reason
   * - buffer_slow
     - duty 18 to 46 % at slow (bench ``buffer``)
     - ``cml2cmos`` has too little gain at 4 GHz at slow, so the ``div2`` and ``buffer`` testbenches
       fail there and have no rows. Three differential converters were tried and not kept (the
       attempts of the row quadrature), so the item is out of reach with the converter rules for the
       same cause.
   * - pump_trim_kvco
     - Not rerun with the trim on vamp's follower. On the earlier fits, at the budget's tail code with the steps at 6 and 11,
       3.12 to 9.23 MHz and 52.7° calibrated at one end of the temperature range or with amp 6 or 10
       (model loop, codes 0, 2 and 7)
     - The pump code follows the calibrated tail code, which tracks temperature, supply and the amp
       register as much as process. In attempt 1 no measure that the logic holds separated the
       corners over temperature, because the chosen band follows the reference and the counts are
       too coarse. Attempt 2, a code from the band, the side of the window that vctrl reads and the
       tail code's group, met every case that the earlier fits held (3.51 to 6.93 MHz, at least
       56.4°, model only), but an estimate for the slow corner calibrated and run at −40 °C gave
       3.24 MHz; it is not in the design and its benches have not been run.
   * - pump_gain_levels
     - The five-level line reads the gain up to 1.83, 2.54 and 1.09 % low at typical, slow and fast
       (nine-level sweep, own model bench runs on the design before vamp's follower)
     - The model interpolates the pump gain between five levels of vctrl. The bandwidth now lies 8.9,
       15.8 and 11.3 % under 7 MHz at typical, slow and fast (bench ``model``), more than that error,
       and the nine-level sweep has not been run on this design.

The cases of the corner crossings that miss a row, also items of ``signoff/pending``, are given in the
following table. Their figures come from ``make crossings``, outside CI ("PATIQ analog blocks, first
cut", section 7).

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Item
     - Best figure
     - Reason
   * - pump_charge_crossings
     - 5.85 ps at fast_wcs, up to 21.10 ps at fast_hot, against 3 ps
     - The dn switch has little gate drive above vctrl at 1.14 V and 125 °C, as at slow.
   * - pfd_reset_crossings
     - 173.4 ps at slow_cold, 225.3 ps at slow_bcs, against 150 ps
     - The reset loop's gate delay at the slow process, as for the row ``pfd_reset``.
   * - buffer_slow_bcs
     - no figure (no edge at the outputs)
     - The same gain shortfall of ``cml2cmos`` as buffer_slow.
