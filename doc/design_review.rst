=====================================
PATIQ design review of the plan
=====================================

1 Findings of the first review
==============================

The plan was reviewed before any circuit was designed. The table below keeps each finding with its failing
case, its severity, the fix taken into the plan and what now covers it. A finding whose part is not built
yet says so, and its part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop was sized without the PFD gain Icp/2π, so it crossed over at about 1 MHz with 38 to 48° of
       margin and a 100 ps step was still 14 ps off after 720 ns.
     - serious
     - Icp·R·Kvco = 2π·N·fc, with Icp 250 µA, R 8 kΩ, C1 27 pF and C2 1.35 pF.
     - ``tests/test_loopgain.py`` (the plan's 3.7 to 6.6 MHz and 64 to 65° from its Icp, R, C1, C2 and Kvco,
       and a loop with the PFD gain left out). The bench ``loop`` prints ``loop_bw_mhz`` and ``loop_pm_deg``
       from the Kvco and Icp it measures at its corner.
   * - R2
     - Bands covered 1.25 steps, so a count error of one could pick a band that needs more pull than it
       has, or park vctrl at 0.32 or 0.83 V.
     - serious
     - Coverage of 2 steps at typical and 1.6 at the extremes, a tie rule and a verify window.
     - Rows ``band_overlap`` (locked) and ``band_coverage`` (own, 1.6 steps at every corner) on the bench
       ``vco``. The tie rule and verify window belong to the logic, which is not built.
   * - R3
     - The varactor threshold moves 0.5 to 1 mV/K, so a loop calibrated cold drifts 80 to 165 mV when hot.
     - serious
     - Varactor bias from a threshold replica, vctrl window comparators and a model case calibrated at one
       end of the range and run at the other.
     - Own row ``vctrl_drift`` on the bench ``vco`` (locked vctrl from −40 to 125 °C at one band and
       frequency), the window comparators in ``spice/core.spice``, and the logic bench's case calibrated at
       −40 °C and run at 125 °C.
   * - R4
     - Lock within ±1 count in 64 cycles passed a 1.56 % error and lol needed more than the whole range.
     - serious
     - A free-running difference counter with lock within ±1 over 128 cycles, lol on a move of 2 and a
       100 µs timeout.
     - The logic bench (``bench/logic``): lock within ±1 over 128 cycles, lol on a move of exactly 2, the
       100 µs timeout into the failed state, and the planted lock window of ±2 that the bench must catch.
   * - R5
     - No cell had a preset or enable port, so vctrl sat at 0 V through the band search.
     - serious
     - ``cp`` has ``preset`` and ``vmid``, ``bias`` makes vmid and ``vco`` has ``en``.
     - Own row ``preset_vmid`` on the bench ``cp`` (vctrl within 10 mV of vmid after 1 µs of preset, from
       0 V and from vdd).
   * - R6
     - A 1.2 V bandgap output cannot be held from a 1.14 V supply.
     - serious
     - Current-mode bandgap with vbg of 0.6 V working from 1.08 V.
     - Own rows ``bandgap_low_supply`` (vbg at vdd = 1.08 V) and ``bandgap_start`` on the bench
       ``bandgap``.
   * - R7
     - Holding the outputs low until lock also stopped the feedback, so every search window counted 0.
     - serious
     - The four ``cml2cmos`` are enabled by ``osc_en``.
     - ``spice/core.spice`` wires the buffers' enable to ``osc_en``, and the bench ``loop`` locks through the
       CMOS I output.
   * - R8
     - The transistor loop would have taken 30 minutes a corner and still not settled.
     - serious
     - With R1 a 100 ps error settles in about 360 ns, so 550 ns and at most 280 MOSFETs.
     - The bench ``loop`` prints ``mosfets``, ``sim_ns`` and ``cpu_s``.
   * - R9
     - With the reference gone the flags froze and the register port deadlocked.
     - serious
     - A watchdog in the fbclk domain, and rst_n always recovers the block.
     - The logic bench's reference-loss case and the Icarus reset test (row ``logic_reset``).
   * - R10
     - The tail DAC reached 5.24 mA at the slow corner against about 5.8 mA that typical already needed.
     - serious
     - Tail DAC of 1 to 9 mA, and a trim that never flips keeps its last code.
     - Own rows ``tail_reach`` (the full-scale tail code at every corner against the amplitude that the
       budget picked at typical) and ``tail_reserve`` (codes left above the budget's choice) on the bench
       ``technique``, and the logic bench's case of a trim that never flips.
   * - R11
     - Bandwidth was not defined, and crossover and −3 dB differ by 1.5 times.
     - moderate
     - Bandwidth is the closed-loop −3 dB frequency of the phase transfer.
     - ``patiq.loopgain.Loop.bandwidth`` and its tests, and the rows ``bandwidth_low`` and ``bandwidth_high``
       on the bench ``model``.
   * - R12
     - A ground-referred window and preset moved by ±60 mV against the tuning curve with the supply.
     - moderate
     - vmid, vlo and vhi are referred to vdd. This was replaced by G2: the varactor now sees a level from the
       threshold replica, so vmid, vlo and vhi come from the bandgap and sit at the window's centre at every
       supply.
     - Own rows ``vmid_centre`` and ``window_symmetry`` on the bench ``bias``.
   * - R13
     - The second amplitude trim moved the frequency by more than the search left.
     - moderate
     - A verify window after the second trim.
     - The logic bench's cold-start cases and its nearest-band case at exact counts.
   * - R14
     - A comparator read on the edge that fires it.
     - minor
     - Comparators clocked on the falling edge of clk and read on the rising edge.
     - ``comp`` evaluates on its own clk rising edge, driven in ``spice/core.spice`` by the complement of the
       logic clock, and the logic reads the comparators on the rising edge of clk.
   * - R15
     - An 8-bit search counter wraps at 256.
     - minor
     - A 10-bit Gray counter.
     - ``rtl/patiq_ctrl.sv`` and the logic bench's cold starts, whose counts run past 256.

2 Cases from the second review
==============================

A second reading of the plan and the specification gave four more cases. They are kept below with what
covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a dead pump the band search leaves the VCO up to half a band step off (0.49 %). Over the
       128-cycle lock test the difference counter drifts by only 0.63 count, so lock asserts on a free-running
       oscillator, and with auto-recalibration the chip cycles through cold start and false lock.
     - serious
     - The lock test restarts whenever a PFD up or dn pulse is wider than a set width, and the cold-start
       figure is timed to settled phase as well as to the flag.
     - The logic bench's case of an oscillator half a band off that must never read as locked, and the
       model bench's cold start timed to the flag and to settled phase.
   * - S2
     - At vdd = 1.14 V vmid is only 165 mV above the window's floor, and half a band step, a count error of
       one and 80 mV of drift can take the locked vctrl below 0.35 V.
     - serious
     - Size band step and tuning range so that half a step, the count error and the drift fit on each side of
       vmid, or recentre the varactor.
     - See section 3.
   * - S3
     - In hold mode lock stays high while the leakage moves the VCO, and on return to track a stale counter
       value raises lol and a needless cold start.
     - moderate
     - Clear lock on entering hold, and on return to track keep lol disarmed until a new lock test passes.
     - The logic bench's mode cases (hold clears lock and masks lol, and a new lock value is taken back
       in track).
   * - S4
     - The quadrature bench probed the divider alone, so 0.5 ps of delay difference between the I and Q
       buffers could take the delivered phases past 3° unseen.
     - serious
     - Measure between rising edges at the four loaded ``cml2cmos`` outputs, with mismatch in divider and
       buffers.
     - See section 3.

3 Status of the second review's cases
=====================================

The cases were checked against the blocks as follows.

S1 and S3 are covered by the logic bench, which runs an oscillator half a band off that must never read as
locked, and every mode change with hold clearing lock and masking lol. The model bench times its cold start
to the lock flag and to settled phase.

S2 is closed in the logic. The oscillator biases its varactors from a threshold replica, so the locked
vctrl moves 46 to 56 mV over temperature (bench ``vco``), and vmid sits at the window's centre at every
supply (bench ``bias``). At the slow fit, half a band step (127 mV) and a one-count read (99 mV) still put
the first lock as low as 0.347 V, and the drift over 165 K (44 mV in the fit) would take it to 0.30 V. The
first lock after a calibration is therefore flagged only with vctrl between vlo and vhi. Outside that
range the band steps toward the centre and the loop acquires again, which takes 4.05 µs of the cold
start's budget (37.18 µs with the step). One step from anywhere between 0.35 V and vlo lands at 0.532 to
0.661 V at the slow fit, and from vhi to 0.80 V at 0.471 to 0.555 V, inside the range at every fit. The
bank's ends need no step inside the reference range, and there lock rises with the trip's status bit
set. The drift after calibration then starts between vlo and vhi, and the window trip in track steps the
band when vctrl leaves that range. Only a fast supply step of 5 % (about 25 mV, H4) and the comparators'
10 mV of offset act before it, which leaves vctrl at 0.375 V or more. The figures are a computation on the
committed fits. The logic bench's cases ``centre_after_first_lock`` (first lock at 0.38 V at the slow and
typical fits and at 0.77 V at typical) and ``centre_at_bank_end`` cover the sequence, and one ``signoff
sim`` run gives 0 failures of 167 checks.

S4 holds. The bench ``quad`` measures between rising edges at the four loaded ``cml2cmos`` outputs, with
the kit's mismatch in divider and buffers, and the I output also drives the feedback divider. It gives
9.83° as the worst of 20 samples at typical, almost all from the buffers, so the row ``quadrature`` stays
open in ``signoff/pending`` until the buffer is redesigned.

4 Review of the first transistor loop
=====================================

The first closed loop on transistors locked at every corner but held fb 21 to 42 ps ahead of ref. It was
read as netlists, benches and waveforms, and the findings below were repaired in the design. Each is kept
with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The PFD was a pulse-set AOI22 latch whose set window depended on the input edge rate, so fb's 72 ps
       TSPC edge set dn late and weakly (about 70 ps of extra up charge).
     - serious
     - The NAND-latch tri-state PFD with identical two-inverter buffers on ref and fb, an enable that holds
       it reset, and equal loads on its four outputs. fb drives only the PFD's buffer, and the count chain
       takes the last stage's complement.
     - Own rows ``pfd_reset`` and ``pfd_zero`` on the bench ``pfd`` (fb from a real TSPC stage), and the
       lock rows, whose phase error is read at the buffered inputs.
   * - F2
     - The pump had no replica bias, its switch pairs were driven with skew, and its switches injected
       12 to 19 fC onto nodes tied to vctrl.
     - serious
     - A replica of both legs whose midpoint an amplifier holds at vctrl, switch pairs from one driver
       chain each, and the enable moved off vctrl.
     - Own rows ``pump_phase_charge``, ``pump_match``, ``pump_current``, ``pump_replica_margin`` and
       ``preset_vmid`` on the bench ``cp``.
   * - F3
     - The varactors' 2f0 current went straight into the loop filter.
     - moderate
     - A local rppd and MIM at the varactor node.
     - Own row ``varactor_pole`` on the bench ``vco_node``, and the pole in the model (``patiq.loopgain``).
   * - F4
     - The CML-to-CMOS buffer used one phase and had too little gain at the slow corner.
     - serious
     - A differential preamplifier with cross-coupled inverters.
     - Not covered yet. The buffer is redesigned with the drawn divider, and ``quadrature`` and
       ``buffer_slow`` stay in ``signoff/pending``.
   * - F5
     - The tail DAC had no reserve at slow, the tail gate was not filtered, and the varactors were biased
       straight from vctrl.
     - moderate
     - Tail DAC to 9 mA, a tail-gate filter with a bypass switch, and a threshold replica for the varactors.
     - Own rows ``tail_reach``, ``tail_reserve`` (bench ``technique``), ``tail_filter``,
       ``tail_bypass_settle``, ``varactor_bias_settle`` (bench ``vco_node``) and ``vctrl_drift`` (bench
       ``vco``), and the stretch row ``tail_upconversion`` (bench ``vco_pn``).
   * - F6
     - Analog current came from code pins, the bandgap's start-up from its enable, and hand-typed junction
       perimeters were wrong.
     - moderate
     - No current from a code pin, a start-up from vdd, and junction geometry left to the kit's model.
     - The cells carry no ``as``, ``ad``, ``ps`` or ``pd``. Rows ``bandgap_start`` and
       ``bandgap_low_supply`` on the bench ``bandgap``.
   * - F7
     - The loop bench did not settle within its run, measured at the PFD's pins, left out the logic's
       comparators and dividers, and overran its CPU budget.
     - moderate
     - Phase error at the buffered inputs with its mean and drift, the comparators and both divide-by-4
       chains in the core, and a run length from the model's settling time.
     - The bench ``loop`` prints ``hold_error_ps``, ``static_error_ps``, ``drift_ps_per_cycle``,
       ``mosfets``, ``steps`` and ``cpu_s``.
   * - F8
     - Seven of 17 deliberate code errors in the technique passed its tests.
     - moderate
     - Tests at known values.
     - ``tests/test_technique.py``: the carrier's absolute amplitude, the budget's wiring written out by hand,
       and the K_am/pm bound on both sides of a null. Each of four planted errors (the factor 2 of the
       harmonic amplitude, Q_T or the tank's own Q for the loaded Q, the bound on one side only, the slope
       doubled) fails these tests. The tests also pass ``abs=0`` to ``pytest.approx`` wherever a figure is
       in picoseconds or femtofarads, because its default absolute tolerance of 1e-12 had hidden such
       errors.
   * - F9
     - The technique's document said more than its code did.
     - minor
     - Document what the code does.
     - ``doc/technique.rst`` sections 1.3 and 1.4.
   * - F10
     - Equations and deck drivers shared one package, and two modules imported each other.
     - minor
     - Equations in ``model/patiq``, deck drivers in ``bench/patiq_bench``.
     - ``patiq`` imports nothing from ``patiq_bench``, and no module of either imports a module that
       imports it back.

5 Review of the repaired plan
=============================

The repairs were reviewed once more before they were built. The five findings and what covers them are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A tail-gate filter below 100 kHz would take 8.8 µs to settle after each trim step.
     - serious
     - A switch across the filter resistor, closed by ``settle`` through both trims.
     - Own row ``tail_bypass_settle`` on the bench ``vco_node``. The logic drives ``settle``, and the model's
       cold start carries the filter's time constant.
   * - G2
     - At low supply the locked vctrl could leave the pump's window.
     - serious
     - vmid at the window's centre at every supply, and a window trip in track steps the band once.
     - Own rows ``vmid_centre`` and ``window_symmetry`` (bench ``bias``), the logic bench's case with a
       2 mV/K drift that trips the window and relocks, and its cases of a first lock outside vlo to vhi,
       which is stepped toward the centre before lock is flagged (section 3).
   * - G3
     - A varactor pole near 100 MHz could push the fast corner over 7 MHz.
     - serious
     - The pole at 300 MHz or more.
     - Own row ``varactor_pole``, and the model's bandwidth rows with the pole in the loop.
   * - G4
     - The repaired deck might not settle within 30 CPU minutes.
     - serious
     - A run length from the settling time, or the two-run form.
     - The bench ``loop`` prints ``mosfets``, ``steps``, ``sim_ns`` and ``cpu_s``.
   * - G5
     - No logic output drove the PFD's enable, and a stale lock value after hold raised lol.
     - serious
     - The PFD's enable follows pump_en, and back in track a new lock value is taken.
     - ``spice/core.spice`` wires ``pump_en`` to the PFD's ``en``, the loop deck starts with it low, and the
       logic bench's mode cases.


6 Review of the split varactor and the pump trim
================================================

The varactors were split into two halves biased 0.24 V apart, and the pump trim was made to follow
the calibrated tail code (tail 0 to 5 gives icp 1, 6 to 10 gives 4, 11 to 31 gives 7). This change
was checked against the requirements alone by working concrete cases through it, with the model's
loop on the committed fits and the benches' own functions run at crossing corners (schematic). Kvco at
the crossing corners, the PFD's in-phase pulse at slow and −40 °C, phase noise of the two bias
networks and the range at the crossings were not checked. The findings are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The tail code tracks temperature and supply as much as process. Slow process calibrated at
       −40 °C and 1.26 V settles on tail 10 and icp 4, and at the slow fit that gives 3.13 MHz. Typical
       calibrated at 125 °C and 1.14 V settles on tail 12 and icp 7, giving 8.02 MHz at the typical fit.
       Fast calibrated at 125 °C and 1.14 V gets icp 4, giving 7.76 MHz at the fast fit.
     - serious
     - Open. Typical and slow each hold the window at one code only, so no table on the tail code can
       serve. The code needs a measure of Kvco itself (a count at two vctrl levels in the verify
       window), and the loop needs more slack.
     - ``signoff/pending`` (``pump_trim_kvco``). The model bench judges the three corners only.
   * - H2
     - The amp register moves the calibrated tail and with it the pump code. At typical, amp 10 gives
       icp 7 and 8.02 MHz, amp 6 gives icp 1 and 3.04 MHz.
     - serious
     - Open, with the same fix as H1.
     - ``signoff/pending`` (``pump_trim_kvco``).
   * - H3
     - A trim that ends stuck leaves the tail at 31 or 0 and so picks icp 7 or 1 (5.54 to 9.09 MHz at the
       fast fit with 7, 2.69 to 4.09 MHz at the slow fit with 1).
     - moderate
     - Open, with the same fix as H1.
     - ``signoff/pending`` (``pump_trim_kvco``).
   * - H4
     - At slow, −40 °C and 1.14 V the replica's mirror PMOS keeps 95 mV, its current falls to 41.8 µA and
       the tap spacing to 200 mV. The low tap moves about 0.42 V/V with supply, so ±5 % of supply drift
       after calibration moves the locked vctrl by about ±25 mV.
     - moderate
     - The first lock after a calibration is flagged only with vctrl between vlo and vhi (section 3), so
       the 25 mV leaves vctrl at 0.375 V or more, and slower drift trips the window. The spacing could
       still be taken below the replica's gate rather than above it, which frees the mirror's headroom.
     - The logic bench's cases ``centre_after_first_lock`` and ``centre_at_bank_end``.
   * - H5
     - The blocks document gave 416 kΩ for the bias filter, and the bench ``vco_node`` measures the noise
       of the low half's network only.
     - minor
     - The document is corrected. The high half's noise is carried by the oscillator's phase-noise
       estimate.
     - Bench ``vco_pn`` (the varactor group).

7 Review of the split-varactor loop
===================================

The design with the split varactor, the tail-keyed pump trim and lock met at every corner was read and
run as a clean-clone CI run, a fresh clone's ``make loop`` and ``make test``, the cells' netlists, two
short one-corner decks on the PFD and pump, and one slow-corner loop run with a reference step applied
after settling ("PATIQ design reviews", section 4). The findings K1 to K10 came from that reading. P1 to
P5 came from working cases on the plan for K1 to K3, on the committed fits and short one-device decks,
and K11 from a trial of the logic through the stock flow. No requirement was eased. The findings are
given in the following table with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The agreement figure measured start-up, not the loop. At slow the divider's first output made a
       first feedback period 178 ps long, which is the whole 179 % miss, and a run started in phase
       shows the same kick with no step. At typical and fast the first cycles are the pump's enable
       transient (K3).
     - serious
     - Two runs alike except for the 100 ps initial error (the lock run and one started in phase), on
       two cores. The step response is their edge-by-edge difference, compared with the sampled
       model's edges, so start-up and enable transients cancel.
     - Bench ``loop`` (two-run superposition, row ``model_agreement``), with the tests
       ``test_common_transient_cancels``, ``test_unequal_records_fail`` and ``test_missing_edge_fails``
       of ``patiq.lockmeas``.
   * - K2
     - The transistor loop had less gain and one more lag than the model. After a 100 ps step at slow
       the transistors trailed the model by 13 to 17 % of the step, and a fit needed 0.83 of the
       model's Icp·Kvco and one more pole. Kvco inside the loop matched the tuning bench, so the
       shortfall lay in the PFD and pump.
     - serious
     - The model takes the PFD and pump's effective gain from a block bench (charge a reference cycle
       against phase error at the lock vctrl, slope by least squares) and vctrl's whole capacitance
       from the core. The bandwidth and margin rows use the same gain.
     - ``blocks.pump_gain`` (a charge sweep at five vctrl levels, used by the benches ``model``,
       ``loop`` and ``gain``) with the tests of ``patiq.pumpgain`` (a known line, a swapped sign,
       garbled input), and the model bench's bandwidth and margin rows.
   * - K3
     - Enabling the pump kicked the oscillator. Within two cycles of pump_en rising, vctrl's mean fell
       by 33 to 76 mV, 30 to 50 MHz of oscillator, and every return from hold to track did the same.
     - serious
     - The pump's sources keep running while en is low, their current steered into the dummy branch
       held at vctrl, and en releases only the PFD and the steering.
     - Own row ``pump_enable_kick`` (vctrl's move across the enable at most 5 mV at every corner), and
       a hold to track case in the logic bench whose plant carries the measured kick.
   * - K4
     - The tail-keyed pump trim leaves the bandwidth window at the crossings: calibrated at one end of
       temperature or supply, or with amp 6 or 10, the model gives 3.04 to 8.02 MHz on the committed
       fits (H1 to H3).
     - serious
     - A measure of Kvco itself, or a band-keyed table with a process measure that does not follow
       temperature.
     - ``signoff/pending`` (``pump_trim_kvco``, attempt 1). On the committed fits and codes 0, 2 and 7
       the cases give 3.12 to 9.23 MHz. A band-keyed table gives 3.23 to 7.24 MHz, because the
       reference's 4 % spans four bands and adjacent corners share bands 4 and 5 and 8 to 10, and it
       breaks the fast corner as calibrated. Tail steps keyed on the amp register remove the amp's part
       but not temperature's (slow at −40 °C trims to tail 10, typical at 125 °C to 12).
   * - K5
     - The PFD's reset loop is four slow gates long, and gate delay spreads too far over the corners
       for any sizing to fit 80 to 150 ps.
     - moderate
     - A wider reset stack and pull-downs, and the rest of the width as a delay set by a
       bias-referenced current into a MIM, which spreads only as R and C do.
     - Kept for after the specification stands. ``signoff/pending`` (``pfd_reset``, third attempt).
   * - K6
     - At the top of the window at slow the pump's up cascode keeps 0.06 to 0.15 V and enters triode
       at every edge.
     - moderate
     - Wider up switches and source, less drain area on the cascode nodes, and the shorter PFD pulse
       of K5.
     - Kept for after the specification stands. ``signoff/pending`` (``pump_phase_charge``, third
       attempt).
   * - K7
     - The CMOS output buffer is single-ended at minimum length, and the kit's length variation alone
       cannot be widened away from the quadrature error.
     - serious
     - One differential converter a pair with cross-coupled inverters, input devices at 0.25 µm and the
       first predriver at 0.2 µm or more.
     - The quadrature path. ``signoff/pending`` (``quadrature``, ``buffer_slow``).
   * - K8
     - The tank's swing stresses thin-oxide devices. At the slow corner's amplitude an off bank switch
       sees about 1.9 to 2.2 V from drain to gate, and the amplitude budget has no stress bound.
     - moderate
     - The budget prints the peak gate-drain and drain-source voltage of every tank device and caps
       the amplitude at the kit's rating, or the bank switches move to a device rated for the swing.
     - Kept for after the specification stands.
   * - K9
     - ``make loop`` ended with exit 2 because a pending row missed, and Ctrl-C left ngspice running.
     - minor
     - Exit 0 once the figures and the plot are out, naming every row that misses and whether it is
       pending. No process outlives make.
     - ``make loop`` and ``patiq_bench.verdict`` with ``tests/test_verdict.py``. Ctrl-C was tried on a
       short bench in place of the loop, and no signoff, ngspice or tail process remained.
   * - K10
     - The same figure differed between documents: the README's opening paragraph against its table,
       and the model, technique and noise documents from before the split varactor.
     - minor
     - Each figure stated once, in the README's results table with its run, and the documents point
       there.
     - The datasheet's results (``doc/datasheet.rst``, sections 6 and 7), which took over the README's
       results table. ``doc/model.rst``, ``doc/technique.rst`` and ``doc/noise.rst`` name its rows.
   * - K11
     - ``lock`` and ``lol`` are combinational from the fbclk-domain loss flag, so they can change at any
       moment relative to clk.
     - moderate
     - The loss flag is a flip-flop of its own. It sets a two-stage synchroniser in the clk domain at
       once and is released on clk, as a reset is, and lock and lol are one gate on clk-domain
       flip-flops. They cannot be one flip-flop each, because lol must be cleared by rst_n and set by
       the watchdog with clk stopped, and the kit's usable flip-flops have one asynchronous input.
     - Bench ``logic`` (cases ``reference_loss`` and the reset test), and the crossing's bound in the
       flow's constraints, timed by bench ``flow`` (rows ``logic_route`` and ``logic_slack``).
   * - P1
     - A truthful pump gain breaks a met row. With the effective gain of K2 and the slow fits, the least
       bandwidth at slow falls to 2.93 to 3.11 MHz.
     - serious
     - The loop's gain is budgeted on the effective gain, and the pump trim's codes or R are re-centred
       so that the bandwidth rows stay met. The gain bench runs at vlo, vmid and vhi.
     - The pump trim on the effective gain (codes 0, 2 and 7, filter R 7.91 kΩ since finding W2), the rows
       ``bandwidth_low`` and ``bandwidth_high`` of bench ``model`` and ``lock_bandwidth`` of bench
       ``gain``. The gain between the sweep's levels is open (``pump_gain_levels``).
   * - P2
     - The window comparators load vctrl through 98 kΩ in series with 2 pF, a pole at 0.81 MHz between
       the filter's zero and the crossover. Leaving it out moves the bandwidth by 7.5 to 8 %.
     - serious
     - The model carries the branch as an R and a C fitted from vctrl's admittance at two frequencies,
       and the comparators' input pole moves at least a decade from the crossover.
     - The comparators' RC branch in the model (``patiq.loopgain``, fitted by ``blocks.vctrl_load``)
       and the model bench's bandwidth and margin rows. The window comparators now have a cell of their
       own whose input is a pair of gates (finding W1), so the pole has left the loop's band.
   * - P3
     - The converter's delay budget of K7 holds for NMOS only. The final stage's PMOS alone moves the
       rising edge 0.55 to 0.61 ps, about 1.1 to 1.2° of I-to-Q skew.
     - serious
     - Every PMOS in the edge path at 0.2 µm or more, the converter's delay spread bounded from measured
       sensitivities, the CML preamplifier kept, and a 20-sample mismatch run of one converter at slow.
     - The quadrature path. ``signoff/pending`` (``quadrature``).
   * - P4
     - With one stop time the two agreement runs of K1 can end with an edge of one that has no partner
       in the other, and the bench would fail for no design reason.
     - moderate
     - A fixed number of reference edges, each run stopped at its own first edge plus that many periods
       and a half, and edges paired by index.
     - Bench ``loop``, with the tests ``test_records_a_cycle_apart_fail`` and
       ``test_unequal_records_fail`` of the pairing by index.
   * - P5
     - A second loop run per corner takes CI from 349 to about 407 CPU minutes, past its aim.
     - moderate
     - The in-phase run stops at the model's settling, each corner's pair runs on two cores, and the
       README states the whole CI's wall and CPU time against its 30-minute aim.
     - Bench ``loop`` (the in-phase run's length), the README's results and the datasheet, section 7.4.

8 Findings of the quadrature-path work
======================================

Drawing the divider and redesigning the converter (K7, P3) gave the findings below. The figures are
from the benches named, at typical unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - Finding
     - Severity
     - Fix
     - Status
   * - Q1
     - The drawn divider's first floorplan put 19 to 20 fF of wiring on each output, and the divider
       then halved only up to 7.97 GHz at slow, below the oscillator's 8.137 GHz top (bench
       ``div2_fmax``, extracted).
     - serious
     - Loads inside the guard ring between the I and Q rows, each output on a local Metal4 strap
       (10.6 to 12.0 fF), and 1.2 times the latch current at the same swing.
     - Met: 12.38, 9.56 and 14.44 GHz at typical, slow and fast (row ``div2_fmax``).
   * - Q2
     - A self-biased inverter with its PMOS at 0.2 µm has a gain of about 1 at 4 GHz at slow whatever
       its size, and a preamplifier on the divider's 0.91 V common mode gives 1.0 to 1.6, so the
       converter of K7 and P3 does not reach the rails at slow, and no trial came under 120 ps.
     - serious
     - Open. Two more converters were tried, one with a second CML stage and a cross-coupled PMOS
       load, one with three CML stages. The third stage swings 0.43 to 0.98 V a side at slow, but the
       CMOS end still stops at 0.26 to 0.84 V, because a PMOS at 0.2 µm carries 77 µA/µm there against
       202 µA/µm for the NMOS. More gain at slow needs a change to the converter's length rules or to
       the divider's swing and common mode at slow.
     - Attempt 3 of ``quadrature``, pending as out of reach; ``buffer_slow`` stays open (design
       failures, section 10).
   * - Q3
     - The divider alone reads 0.28 to 2.25° at its own crossings over 20 samples (schematic), so
       the 3° budget leaves about 0.75° to the converters in the worst sample. The architecture's
       budget gives the divider a σ of 0.6°.
     - serious
     - The divider's share needs its own budget row and matching work. Both later converters
       measured it again (extracted divider, typical, 20 samples at the divider's own crossings) at
       0.31 to 2.30° and 2.12° worst. The converters' paths then add 0.46 to 0.75 ps of delay σ each,
       where 0.3 to 0.45 ps is left.
     - Open, with ``quadrature``.
   * - Q4
     - AC-coupled stages settle through their feedback resistors over about 1.2 ns, and the bench
       ``quad``, which takes edges from 5 ns, read 20.5° on an unsettled chain with no mismatch.
     - moderate
     - A short feedback resistor (4 µm of rppd) or a later window, in any AC-coupled design.
     - Kept for the next converter.
   * - Q5
     - The extracted divider adds about 7 fF to each tank node (cin 34.4 against 27.9 fF), so the loop
       locks at a higher vctrl (0.567 against 0.501 V at typical, band 5 both ways, bench ``loop``).
     - minor
     - None needed. The range and overlap rows hold with the extracted divider (bench ``vco``).
     - Met.
   * - Q6
     - The extracted divider is flat, with each finger and dummy a device of its own (79 MOSFETs
       against 13), so it more than doubles the device count of the oscillator decks. The bench ``vco``
       took 870 CPU seconds at typical with it against 521 s on the schematic divider, and in the CI
       run of commit 79df81f the benches ``vco`` and ``vco_pn`` passed their 20-minute and ``model``
       its 30-minute time-out, and eleven rows gave no value.
     - serious
     - Time-outs of 45 and 60 minutes, and the models configuration simulates Magic's netlist with
       the fingers of each device grouped into one instance with ``m`` (``layout/lumped.py``,
       ``extracted`` key), which gives the same tone to seven digits.
     - The bench ``vco`` takes 657 CPU seconds at typical with the grouped netlist, with the same
       rows (one ``signoff sim`` run each, flat and grouped, on a machine shared with other runs).
       The clean-clone CI run of commit b786f53 gave every row a value and took 87.8 minutes, and
       that of commit 5089b7a took 78.7 minutes (two other ngspice processes sharing the machine in
       its first 10 minutes), still above the 30-minute aim. That of commit 02232a7, with the loop
       bench in its two-run form (about 16 minutes a corner) and four faults, took 77.1 minutes
       (rows 59.1, faults 13.9): the other testbenches now set the rows' wall time.

9 Findings of the flow work
===========================

Taking the logic through the stock flow and shortening CI gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - Finding
     - Severity
     - Fix
     - Status
   * - L1
     - amp_hi, vctrl_lo and vctrl_hi went from the comparators straight into several flip-flops
       (the trim's first decision, its flip flag and the tail bit read amp_hi on one edge). A decision
       near the threshold takes up to 7.9 ns at slow (bench ``comp``), against the 8 ns before the
       rising edge that reads it, so those flip-flops could take different answers from one decision.
     - moderate
     - Each comparator output is sampled by one flip-flop, which every consumer reads. A trim bit is
       held 31 cycles in place of 30, so the amplitude keeps its 0.48 µs to settle before the read.
     - Bench ``logic`` (134 checks, 0 failures) and its fault, one ``signoff sim`` run each; the
       flow's constraints time the comparator inputs 4.0 ns after the falling edge.
   * - L2
     - The fault with bank bits 1 and 2 swapped was caught by ``band_overlap`` of the bench ``vco``,
       which the faults group reran at three corners, about 12.5 minutes of CI's wall time.
     - minor
     - The bench ``bank`` (a deck of about 3 CPU seconds) measures the tank capacitance of the 16
       band codes, and its row ``band_step`` catches the fault at every corner.
     - One ``signoff sim`` run of ``bank`` at each corner, with and without the fault.

10 Findings of the window comparator work
=========================================

Giving the window comparators a cell of their own (P2 and the pending items of the cold low common mode
and the input pole) gave the findings below. The figures are from the benches named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - Finding
     - Severity
     - Fix
     - Status
   * - W1
     - The window comparators used ``comp``, the amplitude comparator's cell. Its NMOS pair did not
       decide below about 0.38 V of common mode at the slow process and −40 °C, and its 200 ns input
       filters loaded vctrl as about 94 kΩ with 2.1 pF, a pole at 0.65 to 0.99 MHz. A faster filter
       passed the kick, and a slower one broke the amplitude trim's 0.48 µs read.
     - serious
     - A cell of its own, ``wcomp``. A rail-to-rail preamplifier (NMOS and PMOS pairs on static rppd
       tails, the PMOS pair folded by NMOS mirrors onto the same loads) sits ahead of the latch and
       filters of ``comp``, so vctrl sees only gates. A PMOS source follower was not used, because
       its 0.45 to 0.62 V drop lifts vhi above a 1.14 V supply.
     - Met: the rows ``wcomp_offset_low``, ``wcomp_offset_mid``, ``wcomp_offset_high``,
       ``window_decisions``, ``comp_kick_charge`` and ``comp_kick_area`` at typical, slow and fast,
       and no wrong output of the bench ``window`` at the crossing slow_cold (analog blocks,
       section 6.2). The bench ``gain`` reads the branch as 2.9 kΩ in series with 0.352 pF, a pole at 156 MHz at typical.
   * - W2
     - The pump trim and the filter's R were centred with the old branch in the loop (P1, P2), where it
       took about 7 % of the bandwidth. On the committed fits with the branch measured at typical in
       place of the old one, the model gives 3.84 to 7.32 MHz at typical, 4.01 to 5.90 MHz at slow
       and 4.16 to 7.05 MHz at fast, with least margins of 54.7, 54.4 and 57.2° (own computation with
       ``patiq.loopgain``, not the bench ``model``). The row ``bandwidth_high`` would then miss at
       typical and fast and ``phase_margin`` at typical and slow. The bandwidth at the fast lock point
       rises by 8 %, so the pump mirror fault would read about 3.73 MHz against 3.447 MHz and escape
       the row ``lock_bandwidth``.
     - serious
     - The filter's R lowered from 8.19 to 7.91 kΩ (rppd 31.61 to 30.50 µm long), C1 raised from 27.0
       to 28.1 pF (each of the four MIM 67.05 to 68.38 µm a side) and the mid trim code lowered from 3
       to 2 (``ICP_MID``, ``operating.ICP_BY_STEP``), then the fits regenerated by the bench ``model``.
       The fast corner already runs on the base alone, and R can fall only about 7 % before the row
       ``filter_r`` misses at fast, so the typical corner took its share from the trim code.
     - Met: ``bandwidth_low``, ``bandwidth_high``, ``phase_margin``, ``lock_bandwidth``, ``jitter`` and
       ``cold_start`` at typical, slow and fast (table below). The pump mirror fault no longer trips
       ``lock_bandwidth`` (3.636 MHz at fast) and is caught by ``bandwidth_low`` instead. The bench
       ``loop`` on the whole transistor deck then met ``lock_typical``, ``lock_corners``,
       ``model_agreement`` and ``power`` at the three corners (table below).

The re-centred loop gives the figures in the following table. The model rows are from ``signoff sim
signoff/patiq.toml model --corner CORNER``, the lock point from ``signoff sim signoff/patiq.toml gain
--corner CORNER`` and the filter from ``signoff sim signoff/patiq.toml lf --corner CORNER``, on the
schematic blocks with the divider extracted. The estimate is the loop of ``patiq.loopgain`` on the
earlier fits with the branch measured at typical, R scaled by 0.965, C1 by 1.04 and the new codes. The rows
``filter_r``, ``filter_c1`` and ``filter_c2`` hold at every corner, and the bench ``logic``
(``signoff sim signoff/patiq.toml logic``) gives 0 failures of 134 checks on the new code and fits.

================================  ==============  ==============  ==============
Figure                            typical         slow            fast
================================  ==============  ==============  ==============
filter R, kΩ                      7.906           8.860           7.060
filter C1, pF                     28.12           30.94           25.31
icp code                          2               7               0
estimate, bandwidth, MHz          3.560 to 6.859  3.880 to 5.745  4.015 to 6.826
estimate, least margin, °         56.16           55.49           58.05
bw_min_mhz                        3.679           3.985           4.075
bw_max_mhz                        6.888           5.765           6.836
pm_min_deg                        56.84           55.99           57.66
crossover, MHz                    2.37 to 4.21    2.49 to 3.51    2.62 to 4.21
jitter_ps                         0.379           0.507           0.347
coldstart_us                      31.14           31.70           31.81
bw_lock_mhz                       6.765           5.734           6.686
pm_lock_deg                       57.03           56.07           57.80
================================  ==============  ==============  ==============

The pump mirror fault (``tests/faults/pump_mirror_half.patch``) was applied to a copy of this design,
built with ``make netlists``, and the benches were run on it. Fast still runs on the base alone and
loses about half its current (154.1 against 295.0 µA), but the re-centred lock point reads 6.686 MHz
without the fault. With it the bench ``gain`` reads 4.161, 4.985 and 3.636 MHz at typical, slow and
fast, so ``lock_bandwidth`` passes at every corner. The bench ``model`` with the fault gives
``bw_min_mhz`` = 2.357 MHz at fast and 2.320 MHz at typical (``pm_min_deg`` 52.28° at fast, where the
crossover falls toward the zero). The fault's entry therefore names the row ``bandwidth_low``, and its
run takes the bench ``model`` at three corners instead of the bench ``gain``. The bench ``model`` was
not run with the fault at slow, where the trim code keeps most of its current.

That entry would have rerun the bench ``model`` at three corners in CI's faults group. The fault's entry
names the own row ``icp_base`` of the bench ``bias`` instead, the pump reference's current at trim code 0
(20 to 31 µA), which reads 12.6, 11.2 and 14.2 µA at typical, slow and fast with the fault, against
25.2, 22.4 and 28.4 µA without it (``signoff sim signoff/patiq.toml bias --corner CORNER`` on a patched
copy and on the design, schematic). The row of the model that a circuit fault must move is taken by a
fault of its own: the filter's resistor drawn 2 µm wide, which halves R. The bench ``gain`` then reads
``bw_lock_mhz`` = 3.273 MHz and ``pm_lock_deg`` = 53.53° at slow, so the row ``lock_bandwidth`` misses
(``signoff sim signoff/patiq.toml gain --corner slow`` on a patched copy, schematic blocks, divider
extracted; the other corners were not run with it).

The bench ``loop`` on the re-centred design (commit 8b3fbeb, the whole transistor deck with the divider
extracted, one ``signoff sim signoff/patiq.toml loop --corner CORNER`` run each, three corners side by side
on a machine shared with other runs) gives the figures in the following table.

================================  ==============  ==============  ==============
Figure                            typical         slow            fast
================================  ==============  ==============  ==============
band, tail code, icp code         5, 7, 2         1, 15, 7        9, 5, 0
vctrl at lock, V                  0.5669          0.5750          0.5125
Kvco, MHz/V                       453.65          316.35          499.16
hold_error_ps                     4.476           7.600           7.265
step_mismatch_pct                 4.16            1.17            4.42
settle_ns                         164.1           284.1           212.0
power_mw (supplies + logic)       18.119          16.708          20.955
CPU seconds of the pair           3731            4272            3489
================================  ==============  ==============  ==============

Kvco at the fast lock point (499 MHz/V in band 9) lies above the 270 to 460 MHz/V of the architecture's
loop budget; the bandwidth rows, which are what the budget serves, hold there (6.686 MHz at the lock
point, 6.836 MHz the largest over every band).

11 Findings of the calibrated trim
==================================

A measurement of the loop at the tail codes that the chip calibrates to gave the finding in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - #
     - Finding
     - Severity
     - Fix
     - Status
   * - T1
     - Bandwidth figures took the budget's tail code; at amp 8 fast trims to tail 3 and reads 8.22 MHz.
     - serious
     - Benches take the trim's code; vamp follows the detector's rest level; tail steps 8 and 12.
     - Met, model bench.
