.. ---------------------------------------------------------------------------
.. logic.rst: patiq_ctrl datasheet
.. ---------------------------------------------------------------------------

patiq_ctrl, start-up and lock logic
===================================

``patiq_ctrl`` (``rtl/patiq_ctrl.sv``) is synthesisable SystemVerilog. It runs on clk, the
reference divided by 4 (62.5 MHz at 250 MHz). It powers up the oscillator, trims its amplitude,
chooses the band, enables the pump and reports lock. It also holds the register port. A second
clock domain runs on fbclk, the feedback clock fb divided by 4, which equals clk in frequency
when the loop is locked. That domain holds a 10-bit Gray counter of fbclk and the reference
watchdog.

rst_n clears every register asynchronously and is released into each clock domain through two
flip-flops. The comparators start their decisions on the falling edge of clk, and each output (amp_hi,
vctrl_lo, vctrl_hi) is sampled by one flip-flop on the rising edge, which every consumer reads. A
decision near the threshold can still be resolving at that edge (up to 7.9 ns at slow), and the single
sample keeps the trim and window logic from seeing two different answers.
phase_wide and cfg_req pass through two flip-flops, and the Gray count through two more.
The watchdog's loss flag crosses into the clk domain as section 3 describes.

1 Ports
-------

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 6 70

   * - Port
     - Dir
     - Description
   * - clk, rst_n
     - in
     - logic clock (reference / 4); reset, asserted asynchronously
   * - fbclk
     - in
     - fb / 4, counted in its own domain
   * - amp_hi
     - in
     - amplitude comparator, high when the peak detector is above the amp target
   * - vctrl_lo, vctrl_hi
     - in
     - window comparators, high when vctrl is below vlo or above vhi
   * - phase_wide
     - in
     - from the cell ``phase_wide``: high for 23 to 36 ns after an up or dn pulse wider than 534 to
       855 ps, by corner (the plant uses 700 ps and 20 ns)
   * - cfg_req, cfg_we, cfg_addr[3:0], cfg_wdata[7:0]
     - in
     - four-phase register port; all but cfg_req are stable while cfg_req is high
   * - cfg_ack, cfg_rdata[7:0]
     - out
     - handshake answer and read data, valid while cfg_ack is high
   * - band[3:0]
     - out
     - capacitor bank code, band 0 is the highest frequency
   * - tail[4:0]
     - out
     - tail DAC code
   * - icp[2:0]
     - out
     - pump current code, from the tail code (section 4) or in manual from its register
   * - amp[3:0]
     - out
     - amplitude target code, from its register
   * - osc_en
     - out
     - oscillator and output buffers on
   * - pump_en
     - out
     - pump on and PFD released; low holds the PFD reset
   * - preset
     - out
     - vctrl driven to vmid
   * - settle
     - out
     - tail-filter bypass closed
   * - lock, lol
     - out
     - lock and loss of lock

Every output except lock and lol comes straight from a flip-flop clocked by clk, so pump_en
(with the PFD's enable) and preset change on one clk edge. lock and lol are each one gate on
clk-domain flip-flops, one of which is the watchdog's loss flag after its synchroniser (section
3). They change between clk edges only when the watchdog fires, and clk has stopped by then.

2 Cold start
------------

A cold start begins when rst_n is released, when reset mode is left, and on loss of lock with
auto-recalibration set. Its steps and their budget are given in the following table. The budget
is 33.14 µs against the 40 µs of the specification, and 37.18 µs when the first lock lands outside
the window and step 7 runs.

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
     - amplitude trim, five bits of tail
     - 155
     - 2.48
   * - 3
     - band search, four windows at vmid with settle low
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
     - only with vctrl outside vlo to vhi when step 6 passes: band stepped toward the centre, then
       steps 5 and 6 again
     - 253
     - 4.05
   * -
     - total with step 7
     - 2324
     - 37.18

The amplitude trim is a successive approximation from the top bit of tail. Each bit is held
for 31 cycles (30 to settle, one for the decision's flip-flop), then amp_hi is read, and a bit that leaves the amplitude above the target is
cleared. A trim whose five decisions are all equal (the comparator never flips) keeps the code
that it ended with, sets its status bit and the sequence goes on.

Each search window waits 8 cycles after a band change and then counts fbclk over 256 clk
cycles, so the target count is 256 at any reference frequency. One count is 0.39 % and a band
step is about 2.5 counts. The search keeps a band whose count is 256 or more, so it ends at the
last band at or above the target. The band below it (one code higher) was measured too, and of
the two the one nearer 256 is chosen. A tie goes to the lower count. The verify window after
the second trim steps the band by one if its count is 258 or more, or 254 or less (more than
1.5 counts off), and the loop then starts with that band.

The first lock after a calibration is flagged only with vctrl inside the window. When the lock test
first passes, vctrl_lo or vctrl_hi high steps the band toward the centre (band + 1 for vctrl_lo,
band − 1 for vctrl_hi), and the loop acquires and runs the lock test again. The search leaves the
band up to half a band step and one count off at vmid. At the slow fit this puts the first lock up to
226 mV from vmid, down to 0.347 V, before any move from the second trim. One band step from anywhere
between 0.35 V and vlo lands at 0.532 to 0.661 V there, and from vhi to 0.80 V at 0.471 to 0.555 V.
At the typical and fast fits the landings lie between 0.502 and 0.647 V, so one step always ends
inside vlo to vhi. A step that would undo an earlier one is not taken, and at
band 15 or band 0 lock rises where the loop sits and the window trip of section 3 sets its status
bit. Inside the reference range neither end needs a step, because band 15 runs at 7.58 GHz or less at vlo
and band 0 at 8.13 GHz or more at vhi, at every fit and both ends of the temperature range. Calibration
thus ends with vctrl between vlo and vhi, within the window comparators' offset (the rows
``wcomp_offset_low`` and ``wcomp_offset_high``, 10 mV). The drift over temperature after it is slow,
and the window trip of section 3 steps the band 128 cycles after vctrl leaves that range. The fast
part is a supply step, which moves the low varactor tap 0.42 V/V (about 25 mV of vctrl for 5 %, as the
design review finds in H4), so vctrl stays at 0.375 V or more. The figures are a computation on the committed fits (band curves and
vlo, vmid and vhi), not a bench.

3 Lock and loss of lock
-----------------------

The difference counter is the synchronised fbclk count minus a free-running clk count, both
10 bits and never cleared. It is constant in lock and moves by one count for each fbclk cycle
slipped. The lock test takes the difference as its reference and passes when the difference
stays within ±1 of it for 128 clk cycles. A move outside ±1 and every cycle with phase_wide
high restart the test. phase_wide is what keeps an oscillator half a band off from reading as
locked, because such an offset moves the counter by less than one count in 128 cycles. On a
pass, lock rises, lol falls and the reference value is stored as the lock value.

In lock, lol rises and lock falls when the difference moves by 2 or more from the lock value.
A watchdog in the fbclk domain counts fbclk cycles with no clk toggle. After 8 it raises its loss
flag, a flip-flop that stays set until the clk domain has seen the loss through three stages and
fbclk has seen that answer through three more. The flag sets a two-stage synchroniser in the clk
domain asynchronously, because clk is stopped at that moment, and the synchroniser is released on
clk two cycles after the flag falls, as a reset synchroniser is. While the synchroniser is set,
lock is low, and lol is high if the loop was locked. The flags hold while the reference comes
back and are released on a clk edge. In the case reference_loss of the logic bench (RTL, typical
fit) lock falls and lol rises 172 ns after the reference stops. A loss during a cold start voids
its windows, and the cold start begins again at the bias step with the oscillator left on. The
register port needs the reference, and rst_n always recovers the block.

The window comparators are acted on in lock. When vctrl_lo or vctrl_hi has been high for 128
cycles, the band is stepped once (band − 1 for vctrl_hi, band + 1 for vctrl_lo), lock falls and
lol is disarmed while the loop relocks and takes a new lock value. The 128 cycles let a
frequency jump of more than about 1.4 %, which slips cycles at once, raise lol before it can
step the band. A band step that has not relocked after 16 µs raises lol, which covers smaller
jumps that no band can follow. A trip that would step past band 0 or 15 only
sets its status bit.

Every wait for lock, after the cold start, hold, a band step or a loss, ends in the failed
state after 100 µs. The failed state holds the pump off and vctrl preset and is left through
reset mode or rst_n. With auto-recalibration set, lol starts a cold start instead of a wait.

4 Modes
-------

The mode is set by the control register. Track is normal operation. Hold turns the pump off
and holds the PFD reset, freezes the codes, clears lock and masks lol. The filter then holds
vctrl, which drifts with leakage. The pump's current legs keep running in hold, steered into its
dummy branch, so the return to track moves vctrl by at most 1.20 mV (bench ``enable_kick``, worst
of three corners, schematic). Back in track the lock test runs again and takes a new lock
value once it passes, so the drift in hold never reads as a loss. A hold written during a cold
start takes effect when the calibration ends. Reset turns the oscillator and the pump off,
presets vctrl and clears lock, lol and every status bit. Leaving reset starts a cold start. With
the manual bit set, a cold start takes band and tail from their registers at the bias step and
goes straight to the pump after it, without trims or search.

The pump current follows the tail code that the amplitude trim settled on. A slow corner needs a
high tail code for the same swing and gives the least Kvco, so it takes the most current. The codes
are given in the following table, which is the model's trim table (patiq.operating) and is checked
against it by a test. With the manual bit set, icp comes from its register instead. The tail code
also follows temperature, supply and the amp register, so a calibration at one end of the
temperature range or with amp written away from its reset value of 8 can take the wrong code. This is
open in ``signoff/pending`` (``pump_trim_kvco``).

.. list-table::
   :header-rows: 1

   * - tail code
     - icp code
   * - 0 to 7
     - 0
   * - 8 to 11
     - 2
   * - 12 to 31
     - 7

5 Registers
-----------

A write or read takes place on the third clk edge after cfg_req rises, the edge that also
raises cfg_ack, and cfg_ack falls on the third edge after cfg_req falls. The register map is given in the following table. Unmapped addresses read 0.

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
     - [3:0] sequencer state (0 off, 1 bias, 2 trim, 3 and 4 search, 5 second trim, 6 and 7
       verify, 8 run, 9 hold, 10 failed)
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

6 Verification
--------------

The bench ``logic`` (``signoff/parts/logic.toml``) runs the reset test and the closed-loop
bench, and prints ``failures`` and ``unknown_outputs`` for the rows logic_bench and logic_reset.
It exits non-zero when a simulation cannot run or a case leaves no checks.

The reset test (``bench/logic/reset_tb.sv``, Icarus) samples every output for x or z with rst_n
asserted and no clock, after release with clk alone, with both clocks and a register read,
after an asynchronous assertion between edges, and with clk stopped while fbclk runs.

The closed-loop bench (``bench/logic/closed_loop.py``, cocotb on Icarus) runs the RTL around the
behavioural plant of ``patiq.plant``. The plant steps the loop once a reference cycle: the
tri-state PFD with its reset pulse, the pump, the filter, the varactor node's pole, the VCO from
the fitted band curves at the varactor node's voltage, the dividers by 32 and 128, the
comparators and the wide-pulse detector. Each rise of pump_en moves the filter's voltages by the pump's measured
enable kick, −1.20 mV with preset already low and −49.0 mV when preset falls with it (the worst of
the bench ``enable_kick`` over three corners, schematic). Its cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - What must hold
   * - cold_start_corners
     - at each corner's fit: lock within 40 µs, no lol, phase within 10 ps, vctrl inside the
       window, band and tail next to the best codes, sequence order of the outputs
   * - centre_after_first_lock
     - the band curves move as the pump starts, so the first lock lands at 0.38 V (slow and typical
       fits) or 0.77 V (typical): lock low there, one band step toward the centre, lock within 40 µs
       with vctrl inside vlo to vhi, no lol, no trip, phase within 10 ps
   * - centre_at_bank_end
     - every band above the target and the first lock at 0.38 V in band 15: band kept, lock within
       40 µs, the trip's status bit set, no lol
   * - trim_never_flips
     - tail amplitude too small for the target: tail 31, both trim bits set, lock all the same
   * - outside_every_band
     - oscillator above every band: search ends at band 15, no lock, failed 100 µs after the pump
       starts, vctrl preset; only reset mode leaves the failed state
   * - reference_loss
     - reference stopped in lock: lock falls and lol rises within 12 fbclk cycles and hold until
       the reference returns; relock, status bit; a loss during the search restarts it
   * - frequency_jump
     - reference 250 to 240 MHz: lol within 5 µs, no recalibration without the bit; hold masks lol
   * - auto_recalibration
     - reference 250 to 242 MHz with the bit set: lol, cold start, relock on a new band
   * - free_running_half_band
     - oscillator half a band off and deaf to vctrl: lol, and never locked over 30 µs
   * - lock_window
     - detector quiet: 1.72 % off never locks, on frequency locks, a move of exactly 2 raises lol
   * - search_nearest
     - bands at exact counts 257 and 255 (tie, lower count wins) and 257 and 254
   * - modes_and_registers
     - every register, the handshake, hold with fast droop and relock without lol, reset mode,
       hold written during a cold start, manual codes
   * - hold_then_track
     - at each corner's fit: 5 µs of hold after lock with auto-recalibration set, then track, with
       the pump's enable kick in the plant: relock, no lol, no cold start, codes kept, phase within
       10 ps
   * - calibrate_cold_run_hot
     - calibration at −40 °C and a ramp to 125 °C at the fit's drift (no trip) and at 2 mV/K (a
       trip steps the band, no lol, vctrl inside the pump's window)

One ``signoff sim signoff/patiq.toml logic`` run with the window check before the first lock gives
0 failures of 167 checks. The first lock outside the window moves the lock flag to 34.27 µs at the
slow fit and to 33.74 µs (0.38 V) and 33.46 µs (0.77 V) at the typical fit. Without the check the
same cases fail 15 checks, because lock rises at 0.38 or 0.77 V and the window trip steps the band
only afterwards. On the committed fits the first lock lands inside the window, and the cold-start
runner of the bench ``model`` (RTL around the plant, the bench itself not run) gives 31.78, 32.10 and
31.90 µs to lock at typical, slow and fast, as before the check.

The logic fault (``tests/faults/logic_lock_window.patch``) widens the lock test to ±2, and the
lock_window case catches it, also with the window check before the first lock (one ``signoff sim``
run on a copy with the patch applied, 1 failure of 167 checks). The results of one flow run are given
in the following table. They come from the RTL with the window check, where ``make flow`` with
NUM_CORES=3 took 380 s of wall time on a machine shared with other runs, followed by ``signoff sim
signoff/patiq.toml flow``. The typical power is from ``logic_power_mw`` on the same ODB, called on its
own, not from a loop run. Before the check (commit cc21d91, whose logic differs only in the mid pump
code) the flow gave 4.178 and 4.101 ns of setup slack, 0.242 and 0.102 ns of hold slack and 1.527,
2.398 and 1.924 mW, with 1,941 cells in 31,101 µm². The flow was not run again on that logic, so the
rise in power is not split between the three added flip-flops with their gates and the flow's
spread from run to run. Before the comparator outputs had their own flip-flops (clean clone of commit
23a46ef) the least setup slack was 1.898 ns at slow, on the comparator inputs' path to the trip
counter.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - slow
     - fast
     - typical
   * - Setup slack (ns)
     - 4.231
     - 4.115
     - –
   * - Hold slack (ns)
     - 0.278
     - 0.116
     - –
   * - Violations, detailed route and antenna
     - 0
     - 0
     - –
   * - Power at 62.5 MHz, default activity (mW)
     - 1.699
     - 2.675
     - 2.141

The layout holds 2,074 standard cells besides fill, 259 of them flip-flops, in 32,356 µm² of cell area
(43 % utilisation as the flow reports it). The least slack is the fast corner's hold (0.116 ns).
