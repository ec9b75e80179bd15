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
     - Not covered yet. The first-cut VCO biases its varactors directly from vctrl and the model is not built.
   * - R4
     - Lock within ±1 count in 64 cycles passed a 1.56 % error and lol needed more than the whole range.
     - serious
     - A free-running difference counter with lock within ±1 over 128 cycles, lol on a move of 2 and a
       100 µs timeout.
     - Not covered yet, the logic is not built.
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
     - Not covered yet, the logic is not built.
   * - R10
     - The tail DAC reached 5.24 mA at the slow corner against about 5.8 mA that typical already needed.
     - serious
     - Tail DAC of 1 to 9 mA, and a trim that never flips keeps its last code.
     - Own row ``tail_reach`` on the bench ``technique`` (the full-scale tail code at every corner against the
       amplitude that the budget picks at typical).
   * - R11
     - Bandwidth was not defined, and crossover and −3 dB differ by 1.5 times.
     - moderate
     - Bandwidth is the closed-loop −3 dB frequency of the phase transfer.
     - ``patiq.loopgain.Loop.bandwidth`` and its test. The model rows are not built.
   * - R12
     - A ground-referred window and preset moved by ±60 mV against the tuning curve with the supply.
     - moderate
     - vmid, vlo and vhi are referred to vdd.
     - The bench ``bias`` prints vmid, vlo and vhi at each corner.
   * - R13
     - The second amplitude trim moved the frequency by more than the search left.
     - moderate
     - A verify window after the second trim.
     - Not covered yet, the logic is not built.
   * - R14
     - A comparator read on the edge that fires it.
     - minor
     - Comparators clocked on the falling edge of clk and read on the rising edge.
     - ``comp`` evaluates on its own clk rising edge, which the logic will drive with the inverted clock.
       The logic is not built.
   * - R15
     - An 8-bit search counter wraps at 256.
     - minor
     - A 10-bit Gray counter.
     - Not covered yet, the logic is not built.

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
     - Not covered yet. The rule stands in the pending rows of the logic and the model.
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
     - Not covered yet. The rule stands in the pending row of the logic.
   * - S4
     - The quadrature bench probed the divider alone, so 0.5 ps of delay difference between the I and Q
       buffers could take the delivered phases past 3° unseen.
     - serious
     - Measure between rising edges at the four loaded ``cml2cmos`` outputs, with mismatch in divider and
       buffers.
     - See section 3.

3 Status of the second review's cases
=====================================

The cases were checked against the first-cut blocks as follows.

S1 and S3 concern the logic, which is not built. Their rules are written into the pending row of the
logic, and the cold-start rule into the pending row of the model.

S2 holds for the first cut. At the slow corner the bias block puts vmid at 0.528 V (bench ``bias``), and
the least band covers 1.65 steps over the 0.45 V window (bench ``vco``), so half a step is about 136 mV of
vctrl. One count of 0.39 % is about 107 mV at the measured 287 MHz/V, and the plan allows 80 mV of drift.
The worst case reaches about 0.2 V, below the 0.35 V floor. The first cut has no threshold
replica and no recentred varactor, so the case stays open in ``signoff/pending`` (row ``vctrl_window``).

S4 holds. The bench ``quad`` now measures between rising edges at the four loaded ``cml2cmos`` outputs,
with the kit's mismatch in divider and buffers, and the I output also drives the feedback divider. It gives
9.83° as the worst of 20 samples at typical, almost all from the buffers, so the row ``quadrature`` stays
open in ``signoff/pending``. The buffers need their own share of the 3° budget, which the present
self-biased inverter chain cannot meet.
