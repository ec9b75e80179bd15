=====================================
PATIQ design failures
=====================================

Each failure met while the first-cut cells and the loop were designed is kept here with its cause and
its fix. Figures come from schematic runs at the named corner.

1 Oscillator and tank
=====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Amplitude halved at band 15.
     - The bank switches were too small, so the switched branch had a Q of about 5.
     - Switches sized at about 0.4 µm for each fF of MIM, which gives an estimated branch Q of 25.
   * - The step from band 7 to band 8 was 8 % too large.
     - The fixed parasitics of each bit (bias resistors and inverter) shrink the small bits against the
       large ones.
     - The MIM area of each bit was trimmed to 9.37, 18.65, 37.2 and 74.1 fF.
   * - Kvco reached 472 MHz/V at typical.
     - Varactors too large against the fixed capacitance.
     - Varactors cut from 32 to 30 µm and the fixed capacitor enlarged from 14.6 to 14.85 µm a side.
   * - The peak detector's drop left the comparator's window.
     - A diode-stacked follower dropped 0.79 to 0.98 V and a short-channel follower too little.
     - A single long-channel follower.
   * - The paper's time average of R_IN is undefined for this pair.
     - The in-phase third harmonic of the gate current is larger than its in-phase fundamental, so R_IN
       has a pole in every cycle.
     - ⟨R_IN⟩ is weighted by the carrier's power, which keeps the dissipated power.
   * - The tail term of the budget read −162 dBc/Hz.
     - K_am/pm passes through zero near 1 V of amplitude, and the typical code sat on that zero.
     - The tail term takes the K_am/pm of largest magnitude within one code on either side.
   * - The technique bench hung ngspice at the fast corner, code 3.
     - The probe sources in series with the pair together with an initial condition across the coil.
     - A 200 fC current kick across the tank replaces the initial condition there.
   * - The threshold replica could not sit at the first cut's varactor bias.
     - The first cut held the varactors about 0.625 V above vctrl at vmid. With vmid fixed at 0.575 V a
       replica would need a 1.18 to 1.2 V output, which no current source delivers at 1.14 V.
     - The replica runs at its own weak-inversion bias (vgb 0.91 to 0.98 V), and the varactors were
       widened to 34 µm and AC-coupled through 486 fF to keep the band coverage.
   * - The tail filter moved the budget's choice to the DAC's top code at every corner.
     - With the tail gates filtered the tail term fell 10 dB or more below the tank term, so the least
       sum fell with amplitude up to the top code.
     - The choice is bounded by the oscillator's 7 mW power share, which leaves 16 or more codes of trim
       reserve (row tail_reserve).
   * - The ISF from 32 kicks scattered by 18 % of Γ_rms (typical).
     - One period was fitted to the whole run, but the carrier drifts by about 1e-5 over 70 ns as the
       tail settles, which moves the phase as much as a kick does.
     - One offset per stretch between kicks plus a cubic in the cycle count for period and drift. The
       scatter fell to 1.5 to 3.3 %.
   * - Tail upconversion only 1.3 to 2.9 dB below the total at 1 MHz (first-cut oscillator).
     - The flicker of the enable switch and the mirror diode reached every tail device through a gate RC
       with a corner near 10 MHz.
     - The tail-gate filter below 100 kHz. On the repaired oscillator the bench gives 7.05 dB at slow.
   * - The budget's tail term read 20 dB low at slow.
     - It counts only the varactors' K_am/pm at mid band, while frequency pushing at the 8 GHz point is
       3.3 MHz/mA.
     - None in the budget. The oscillator's phase-noise bench (vco_pn) gives the figure for the row.
   * - The phase margin fell to 45 to 47° with the 125 Ω and 2.5 pF varactor node (model bench).
     - The node's capacitor hangs on vctrl below its pole, nearly three times C2, so C1/C2 fell to about
       7.
     - The node is 330 Ω and 1.0 pF (pole 370 to 470 MHz over the corners) and the filter's own C2 is
       0.35 pF, so the two make up the 1.35 pF of the loop budget.

2 Dividers and output buffers
=============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A three-high latch left its tail with 30 to 80 mV.
     - These devices need 0.7 to 0.8 V of gate drive at the latch currents.
     - The tails were removed and the clock devices act as mirrored tails.
   * - The ring did not regenerate.
     - The hold pair's gm·R was about 0.85.
     - Loads raised from 236 to 410 Ω and the hold pair widened from 8 to 14 µm.
   * - The divider stayed at its balanced point.
     - A noiseless transient never leaves it.
     - Benches and the loop start i and ib apart.
   * - The operating point failed with div16 in the deck.
     - The dynamic nodes of the TSPC stages float at DC.
     - ``.option rshunt=1e9`` in every deck that holds them.
   * - The buffer stuck at a rail, twice.
     - First a NAND enable whose trip point sat 35 mV below the self-biased inverter, then a footer that
       moved the first inverter's trip point at slow.
     - Inverters of one ratio with no footer, disabled at the input node.
   * - The buffer fails at the slow corner (duty 18 to 46 %, out_q peaks at 0.62 V), so div16 does not
       toggle there. Not fixed.
     - A CMOS inverter biased at its trip point has a gain of 0.7 to 1.0 at 4 GHz at ss, 1.14 V and
       125 °C. Seven other input stages were tried and none passed at slow.
     - Open. The first inverter needs a drive close to rail-to-rail at slow.
   * - Quadrature error of 9.8°, worst of 20 mismatch samples at the loaded outputs. Not fixed.
     - Delay mismatch of the buffers, each about 150 to 200 ps long, where 1 ps is 1.44°. The divider
       alone gives 1 to 2°.
     - Open.

3 Phase detector and pump
=========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The PFD lost its latch at slow.
     - Its window was a bare RC ramp, which fought both halves of the gate.
     - An inverter after the RC, and a rising-edge AOI22 form.
   * - The reset pulse was 180 to 250 ps, and is still 188 ps at slow.
     - Series PMOS in the AOI pull-up.
     - A parallel reset PMOS, giving 134 ps at typical. Slow is still over the 150 ps budget.
   * - Wide single-finger devices gave almost no current.
     - 80 to 160 µm in one finger.
     - Fingers of 5 µm or less.
   * - The sink current rose 4.6 % across the window.
     - A self-cascode with too little output resistance.
     - True cascodes with their gates at vmid.
   * - Up and dn were 6 % apart.
     - Unequal finger widths between the references and the 10× copies.
     - Equal 4 µm fingers.
   * - Leakage of 10 nA at slow.
     - The drain-to-well junction of a 120 µm enable PMOS on vctrl.
     - Up-side wells tied to the source node and the enable PMOS cut to 32 µm.
   * - The preset missed vmid by 13 to 28 mV at slow.
     - The amplifier's input divider and drain-voltage mismatch in its pair.
     - A 100 kΩ input resistor, a longer pair and a stronger tail, giving 7.6 mV.
   * - In the closed loop the pump removed 36.6 fC a cycle with ref and fb in phase, which would have
       held the loop 146 ps off (found with the PFD, pump and filter alone, typical, vctrl = 0.51 V).
     - The up switch took its gate straight from the PFD's AOI node, which reaches only 0.2 V in a short
       pulse, and its path had one series device more than the steering path. The source node had to
       rise 0.3 V before the up current reached vctrl, and that charge went to the dummy branch instead.
     - Each up-side gate now has its own inverter, and a copy of the enable device sits in the steering
       path. The charge in phase fell to −0.6 fC (about 2 ps). At vctrl = 0.38 V it is still +4.3 fC
       (about 17 ps).
   * - The replica-biased pump's amplifier pinned pbias at 0.03 V.
     - The PMOS cascode, with its gate at vmid, has at most vdd − vmid of gate drive, and at W/L 80 it
       carried a few µA.
     - Cascode at W/L 640 (L 0.25 µm).
   * - Icp was 81 % of its target.
     - At L 0.25 to 0.5 µm the NMOS cascode needs 0.43 V of gate drive, leaving the sink 0.13 V.
     - A 1 µm-long cascode, a wider sink and a bias diode of 7.1 µm.
   * - Up and dn were 2.7 % apart at slow, 0.80 V.
     - The amplifier could not pull pbias below its own tail node, the source sat in triode at 0.08 V,
       and the switch replicas had narrower fingers.
     - Source W/L 320, cascode W/L 640 and a quarter-size replica with equal fingers (0.12 %).
   * - Leakage was 20 to 45 nA at slow with en low and up high.
     - The short-channel PMOS cascode leaked through the closed up switch.
     - en acts through the switch drivers and holds the main switches open (0.9 nA).
   * - Preset missed vmid by 13 mV at slow.
     - The follower's 90 µA tail gave too much output resistance in series with the filter's R·C1.
     - A 180 µA tail, a 48/2 µm mirror and a 20 µm preset switch (6.2 mV).
   * - The in-phase charge was 47 ps worth of Icp at first.
     - upb led up by 60 ps, so both PMOS switches were off at the crossing, and the 0.2 V jump of the
       source node went into vctrl.
     - One driver chain per switch pair, and cascodes with smaller drains.
   * - A net named gnd was silently tied to ground.
     - ngspice treats gnd as node 0.
     - Renamed dn_steer.
   * - The NAND-latch PFD needed 56 MOSFETs against 44.
     - A search of NAND networks found no resettable flip-flop with D tied high in three gates, and with
       four gates only one that is clocked by the inverted input.
     - The first inverter of each input buffer clocks the flip-flop. The count is over the plan's budget
       and is recorded.
   * - The PFD's reset pulse is 159, 227 and 114 ps (typical, slow, fast) against 80 to 150 ps.
     - The three-gate reset loop spreads 2.0 times from fast to slow, while the window allows 1.88.
       Forty sizings were tried, and a series rppd cuts the spread to 1.6 only by making the loop 190 ps
       long.
     - Open (row pfd_reset pending). A delay that spreads less than gate delay is needed in the loop.
   * - Third attempt at the reset pulse: no sizing and no rppd delay put it inside 80 to 150 ps at
       both fast and slow, so the cell was left at 159, 227 and 114 ps (pfd bench, schematic, typical,
       slow and fast).
     - A fan-out-of-4 inverter takes 69, 92 and 131 ps at fast, typical and slow, a spread of 1.9. The
       loop's three NAND stages (rb to du to bu to rb) alone take at least 72 ps at fast and 141 ps at
       slow when du is re-armed within 0.7 ns, so the window is full at slow before any delay is added.
       An rppd into MOS gate capacitance spreads only 1.1 to 1.2, but it adds to that loop. On a copy
       of the bench's in-phase detector with its pump (schematic, fast and slow), latch sizing alone gave
       78 and 152 ps, an rppd before the latches' rb inputs 93 and 167 ps, an rppd in the bu and bd
       pull-ups of the reset NAND 144 and 226 ps, and an rppd load in place of those pull-ups 164 and
       247 ps. One sizing read 96 and 135 ps only because du was still falling when the next edge came
       (re-arm 2.2 ns at slow), and was rejected.
     - Open (row pfd_reset pending). The first stage needs a pull-up current that does not fall at slow,
       such as one that rises with temperature from the bias block, which needs a new port on bias and
       pfd.
   * - Before the PFD's output stage was strengthened its outputs did not reach full swing in phase.
     - Weak output inverters left up at 1.01 V in phase, so the pump's charge slope was 3.5 times Icp.
     - Output inverters of 3/1.5 µm and a 3/2 µm gate ahead of them.
   * - The pump bench stopped with Too few parameters for subcircuit type pfd.
     - The PFD gained an en port and the bench's detectors kept eight connections.
     - Each detector takes en from a source that rises before the first input edge.
   * - The zero-charge offset was +8.0, +12.8 and +2.4 ps and the charge in phase 14.8, 20.9 and 13.2 ps
       worth of Icp.
     - The dn main gate sat two stages from dn, so the sink turned on break-before-make and the balance
       rested on driver sizes (11 fC for one 2 to 4 µm change), and weak main-gate drivers let each
       crossing follow vctrl.
     - A NOR of dnb and enb drives the dn main gate, an inverter after each main gate drives its
       steering gate, the main-gate drivers are sharp, and the NOR's pull-down trims the balance.
   * - The PFD bench took about 30 CPU minutes a corner.
     - Nine detectors with pumps were run at three vctrl.
     - Three offsets with a least-squares line at vctrl 0.575 V (4.3 to 4.6 CPU minutes).
   * - The closed loop on the repaired cells drifted away instead of locking at typical and fast (vctrl
       from 0.64 to 0.15 V in 300 ns).
     - With en low the pump pulled pbias to vdd and opened the replica's sink, so after en rose its
       amplifier (3.5 µA into about 2 pF) slewed pbias for hundreds of ns and the source leg delivered
       too little. The cascode gates' kicks also took the bias string's vmid down to 0.39 V.
     - The replica runs whatever en does, en opens the source leg above the source device (with a
       replica twin), and 2 pF holds vmid at the cascode gates. The in-phase balance moved by about −2.5
       fC, and the dn drive's pull-down was widened from 0.75 to 0.85 µm to trim it back (0.95 µm overshot to −4.3 ps at typical).
   * - Enabling the pump moved vctrl's mean per cycle by −56, −40 and −30 mV at 0.40, 0.575 and 0.75 V
       within two cycles, ref and fb in phase (bench ``enable_kick``, typical, cell before the change).
     - en low switched both current legs off. At the enable the source's node kicked pbias and the sink
       dragged vx below vctrl, and the first reset pulses joined both legs' nodes to vctrl.
     - The legs run whatever en does and are steered into vx while en is low. en now gates only the
       main switches and the PFD's reset.
   * - With both legs held on, the preset from vctrl at 0 V ended 449 mV from vmid after 1 µs (bench
       ``cp``, typical).
     - At vctrl near 0 V the replica amplifier turns the source off, while the sink still draws 250 µA
       from vx, more than the follower's 180 µA tail can supply.
     - Preset switches both legs off through a local two-inverter buffer (1.98 mV at typical).
   * - With both legs held on, the charge in phase at 0.575 V rose from −0.24 to +2.3 fC a cycle and
       charge_in_phase_ps from 4.39 to 9.61 ps (bench ``cp``, typical).
     - MPE's switching had coupled into enb, its old gate, which also drives the dn NOR's series pull-up
       and pull-down, and the NOR's 0.85 µm pull-down had been trimmed with that coupling in place.
     - MPE keeps a 1/0.5 µm inverter on its gate, and the NOR's pull-down was re-trimmed to 0.72 µm
       (−0.11 fC at 0.575 V and 3.91 ps at typical).
   * - The wide-pulse detector fired at 927 ps on the dn side at slow, over the row's 900 ps (bench
       ``phase_wide``, R1 11 µm).
     - Sized from a side deck that drove ``upb`` straight from a source, where the sense inverter
       tripped 653 ps into the pulse at typical. Behind the PFD, measured on up and dn, the same cell
       fired at 696 and 732 ps (up, dn) at typical and 885 and 927 ps at slow.
     - R1 shortened to 9.5 µm (855 ps at slow, 534 ps at fast).
   * - The bench ``phase_wide`` stopped with a time step too small at 33 ns (vhold_dn's branch), with
       a 4 ps step limit.
     - Not traced. The same deck ran with a 1 ps first step and no step limit.
     - The bench runs ``.tran 1p 230n``.
   * - The detector's hold read −93.5 ns on the dn side at typical.
     - A pulse just over the width part-charged C2 and gave a flag of 2 ns, and the bench took
       phase_wide's first fall as the release.
     - The bench takes the last fall.
   * - With the wide-pulse detector in the core the loop's static error at typical rose from 6.5 to
       8.74 ps and its hold figure from 7.17 to 9.46 ps, against 10 ps (bench ``loop``, typical,
       schematic). The PFD's zero-charge offset, once measured with the detector on upb and dnb, read
       +2.71, +3.66 and +2.67 ps at typical, slow and fast (bench ``pfd``).
     - The detector's 5 µm of gate on each of upb and dnb delays the start of both pulses alike, and
       the pump's balance depends on the pulses' width. The benches that drove the pump from the PFD
       had left the detector out.
     - Every bench that drives the pump from the PFD (``pfd``, ``cp``, ``enable_kick``, the gain
       sweep, the PFD reset of the model and the spur deck) carries the detector and its wire, and
       the dn gate's pull-down was re-trimmed from 0.72 to 0.75 µm: +0.39, +0.22 and +1.01 ps
       (bench ``pfd``). The slope there is about −66 ps a µm (−9.14 ps at 0.9 µm, −18.33 ps at
       1.1 µm, typical). The loop's hold figure is then 7.07, 0.92 and 3.27 ps at typical, slow and
       fast (bench ``loop`` in the CI run of commit eefc7e5).

4 Reference and bias
====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bandgap amplifier offset of 7 mV.
     - The PMOS load's current density did not match the mirror's.
     - Load resized to 2.5/2 µm, leaving 0.2 to 0.3 mV.
   * - The bandgap stayed off.
     - The zero-current state.
     - A start-up kick fed from en.
   * - The vamp ladder with NMOS switches missed by 60 to 70 mV.
     - Switch sources 0.35 to 0.8 V below vdd, with body effect.
     - A current DAC into a resistor hanging from vdd.
   * - The DAC and amplifier needed 26 MOSFETs against 25.
     - Device count.
     - The two smallest legs of the amplitude DAC take their current from the ``amp[0]`` and ``amp[1]``
       pins, so those pins must be driven from the block's own vdd.
   * - vamp steps compressed to 21 mV, then the top steps flattened to 17 mV.
     - Output conductance of the sink, then weak bit switches.
     - A moderate-inversion sink and wider bit switches.
   * - The comparator alternated near its threshold.
     - The output latch's set devices loaded the latch nodes by state.
     - Set devices shrunk to 0.3 µm with 0.15 µm keepers.
   * - Comparator offset sigma of 13 mV at high common mode.
     - A strong tail let the input pair run at high overdrive.
     - A long tail, giving 4.4 mV sigma (8 samples).
   * - The comparator's offset sigma was 4.4 mV at high common mode (8 samples, typical).
     - Its 4 µm² input pair alone gave about 2.8 mV of sigma, and short latch devices added their own.
     - An 8 µm² pair on a static tail, which builds a difference on the latch nodes before the latch
       engages. The worst mean ± 3σ is 0.85 ± 6.4 mV (slow, 12 samples).
   * - The comparator took 29.2 fC from vctrl on each evaluation (110 mV·ns, a sideband near −26 dBc).
     - Its clocked tail dragged the pair's common source toward ground, and that coupled through the
       gate capacitance. The first loop deck left the comparators out, so no loop run showed it.
     - A static tail and a 200 ns rppd and MIM filter at each input (0.23 fC and 1.1 mV·ns at typical).
   * - The kickback row read 4.25 mV·ns at fast once the filter's C2 fell to 0.35 pF.
     - The kickback bench loaded vctrl with the lf cell alone, while 1.0 pF of the loop's C2 now sits at
       the oscillator's varactor node behind 330 Ω.
     - The bench hangs that node's rppd and MIM on vctrl, as the core does (1.12, 0.68 and 1.89 mV·ns).
   * - The comparator did not decide below about 0.38 V of common mode at the slow process and −40 °C,
       and its input filters put a pole at 0.65 to 0.99 MHz on vctrl.
     - An NMOS pair cannot work at the bottom of the window, and the filter that kept its kick off vctrl
       also served the amplitude comparator, whose 0.48 µs read forbids a slower one.
     - The window comparators got a cell of their own, ``wcomp`` (analog blocks, section 6.2).
   * - A PMOS source follower ahead of the NMOS latch could not shift vhi into the latch's range.
     - Its source-gate drop is 0.45 to 0.62 V at 2 to 10 µA over the corners, which puts vhi at 1.19 to
       1.36 V, above a 1.14 V supply (own DC runs).
     - A rail-to-rail preamplifier with an NMOS and a PMOS pair on static rppd tails.
   * - The first preamplifier, with both pairs on one rppd divider per side, had a gain of 0.35 to 0.81
       at 0.35 V and missed the row wcomp_offset_low at typical (mean plus three sigma 10.15 mV, 12
       samples).
     - The loads' common mode moved by about ±0.15 V with the pair that conducted, which drove the PMOS
       pair into triode at the bottom of the window and the NMOS pair at the top.
     - The PMOS pair folded by NMOS mirrors onto loads to vdd, so both pairs share one common mode
       (gain 3.7 to 7.1 over 0.30 to 0.85 V).
   * - The same preamplifier passed the latch's kick to vctrl, 0.55 fC and 2.75 mV·ns at fast.
     - The kick charge on the latch's filter capacitors drained through the filter's rppd into the
       loads, moved the pairs' common sources by about 1 mV and reached vctrl through the gate-source
       capacitance.
     - 1 pF of MIM on each load (0.12 fC and 0.71 mV·ns at fast), kept in the folded design.

5 Loop bench
============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vctrl fell by 240 mV before the first reference edge.
     - The PFD's operating point held dn on, so the pump sank until the first reference edge.
     - The loop deck starts the PFD reset by initial conditions.
   * - The loop bench timed out at 45 minutes at every corner.
     - The closed loop alone took 34.5 minutes of CPU (243 MOSFETs, 550 ns at 2.5 ps), and the bench also
       runs the amplitude budget and the tuning search first.
     - The bench's time-out was raised to 100 minutes. The deck is over the plan's 20 minutes a corner.
   * - First closed-loop attempt on transistors: the loop locks but holds fb 28.0 ps ahead of ref at
       typical (21.3 ps at fast, 42.4 ps at slow), against the 10 ps of the row ``lock_typical``. The
       error still drifted by 0.03 ps a cycle at the end of the run.
     - Not found yet. With ref and fb both from pulse sources the PFD, pump and filter leave only 2 ps at
       this vctrl, but in the loop fb reaches the PFD from the last TSPC stage with 72 ps edges (20 to
       80 %) against the reference's 18 ps, so the PFD's trigger points and its reset overlap differ. A
       pulse-source fb with 120 ps edges into the same PFD, pump and filter moves the zero-charge point
       by only about 7 ps (fb leading), so the edge rate explains part of the offset.
     - The NAND-latch PFD with identical input buffers and the replica-biased pump (sections 3 and 4 of
       the design review), and the phase error read at the PFD's buffered inputs.
   * - Enabling the pump just after the first reference edge moved vctrl by 80 mV.
     - fb edges before the first reference edge had left dn set.
     - The pump runs from time zero and the first reference edge is placed 100 ps after fb's first edge,
       found from the same deck with the reference held low.
   * - The loop bench's model comparison read 102 % at typical and fast.
     - The reference probe pulse before the enable was paired with fb's first edge within half a period,
       so the first counted error was 1981 ps.
     - Only reference edges after the enable are counted.
   * - Second closed-loop attempt on the repaired cells (typical, slow, fast): hold_error_ps 10.7, 17.6
       and 12.0 ps.
     - The first reference edge was placed 100 ps behind fb at the sources, which is 144 to 180 ps at
       the PFD's buffered inputs after the reference's path, and the settling tail (time constant about
       155 ns) is longer than the model's.
     - A probe pulse times the reference's path and the first error is 100 ps at the buffered inputs.
       The third run gives 7.59, 13.19 and 9.57 ps, so typical and fast are met and slow is open.
   * - Third closed-loop attempt at slow (row ``lock_corners``, attempt 3): hold_error_ps 13.19 ps, mean
       8.3 ps (bench ``loop``, slow, schematic).
     - fb's edge moved by about 4 ps every other reference cycle, which the loop cannot remove. The count
       chain's first TSPC stage, clocked from fbb, loads the last feedback stage differently in its two
       states. In the fast run fb's period alternated between 3995.9 and 4003.8 ps, and div16 with the
       count chain alone on a clean 4 GHz clock gives 3996.0 and 4004.0 ps (fast). The settling tail is
       the loop's own. The model's slowest closed-loop pole is 161, 205 and 139 ns at typical, slow and
       fast, close to R·C1 (216, 267 and 174 ns).
     - Two least-size inverters between fbb and the count chain (core), after which the divider deck
       gives 4000.00 ps every cycle. The loop bench gives 9.94 ps at slow (mean 8.62 ps, drift −0.131 ps
       a cycle, 0.27 ps of alternation left), 5.04 ps at typical and 7.74 ps at fast, so the row is met
       at every corner.
   * - After the varactor split the loop bench's free run at slow found no operating point: gmin and
       source stepping failed and ngspice's transient operating point ran for over 27 CPU minutes.
     - The initial conditions split the divider's outputs to vdd − 0.1 and vdd − 0.4 V, 0.19 V above
       and 0.11 V below its 0.85 V common mode at slow. With the tank's split alone the operating point
       is found at once.
     - The divider's split is vdd − 0.2 and vdd − 0.3 V (0.94 and 0.84 V at slow).
   * - The settling pair with the behavioural oscillator and dividers at 20 ps steps held a static error
       of 7.91 ps and a hold error of 9.52 ps at typical, against 4.92 and 5.82 ps at 2.5 ps steps.
     - At ngspice's default trtol the truncation error control kept 20 ps steps through the PFD's and
       pump's pulses and fb's edge. Only the reference source's breakpoints shortened them.
     - trtol=1 and a longest step of 10 ps. The same decks then read 5.00 and 6.18 ps, and the step
       response lies within 0.58 ps of the 2.5 ps pair's (typical, decks run alone).
   * - The ten-cycle run on transistors with fb 20 ps late read vctrl stepping away from lock in six of
       its ten cycles at typical, while the error fell from 20.4 to 4.3 ps.
     - At the next edge vctrl still carries about a quarter of each pulse's jump on C2, so a shrinking
       error reads as a fall. The loop's static error (about 5 ps) and a common drift of −0.85 ps a cycle
       also left the pump with almost no net charge in the last cycles.
     - The correction is read on the filter's C1 node, which integrates the net charge, and the run
       starts with fb 50 ps late.

6 Logic
=======

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 4 % reference jump in lock never raised lol.
     - vctrl crossed vlo within about 100 ns, the window trip stepped the band and disarmed lol, and the
       loop then waited out the 100 µs timeout.
     - A window trip acts only after 128 clk cycles, so a jump that slips cycles raises lol first. A
       band step that has not relocked within 16 µs raises lol.
   * - Lock came back at once after a band step.
     - The lock test was not restarted when a trip stepped the band. With a free-running oscillator the
       band ran from 4 to 0 in 128 ns.
     - Every band step and every loss restarts the 128-cycle lock test.
   * - At the slow corner's fit the cold start ended with no lock flag, with the loop locked in band 2
       at 0.642 V (model bench, slow, logic RTL around the fitted plant).
     - The up and dn pulses with ref and fb in phase are 414 ps wide at slow (215 ps at fast), so a
       normal lock already outlasted the wide-pulse detector's 400 ps and restarted the lock test every
       cycle.
     - The detector's set width is 700 ps, above the slow corner's in-phase pulse with margin. A
       free-running oscillator half a band off still crosses it within about 40 cycles. The cold start
       then locks at 31.2 µs at slow (the same fit, model).
   * - Moved onto the measured fits, the logic bench failed three checks: the trim flipped in the case
       where it must never flip, and the hold case saw no drift.
     - Both cases were written for the test fits. Amplitudes scaled by 0.6 still reached the lowest
       target, and the hold case looked for vctrl below vmid where the measured typical fit locks at
       0.65 V.
     - The never-flips case scales every code below the lowest target, and the hold case compares with
       vctrl at the moment hold is written.
   * - lol could not be made one flip-flop clocked by clk. A trial flip-flop with an asynchronous
       reset and an asynchronous set was refused by the flow's SystemVerilog front end (yosys-slang:
       "multiple asynchronous loads unsupported").
     - clk stops with the reference, so the watchdog must set lol without a clock, and rst_n must clear
       it without one. The kit's only flip-flop with both inputs (sg13g2_sdfbbp_1) is a scan cell
       marked dont_use.
     - The loss flag sets a two-stage synchroniser asynchronously, which is released on clk. lock and
       lol are one gate each on clk-domain flip-flops, and the logic bench is met (design review,
       finding K11).
   * - The trim's first decision, its flip flag and the tail bit could take different answers from one
       amp_hi decision.
     - amp_hi, vctrl_lo and vctrl_hi went straight into several flip-flops, and a decision near the
       threshold takes up to 7.9 ns at slow (bench ``comp``) against the 8 ns before the rising edge
       that reads it.
     - Each comparator output is sampled by one flip-flop that every consumer reads, and a trim bit is
       held 31 cycles so the amplitude still settles for 0.48 µs (design review, finding L1; bench
       ``logic`` 0 failures of 134, CI run of commit 5089b7a).
   * - At the slow fit a calibration could flag lock with vctrl at 0.347 V, below the pump's 0.35 V
       floor once the drift after it is added (design review, case S2).
     - The search leaves up to half a band step and one count at vmid, 226 mV of vctrl at slow, and
       lock was flagged wherever the loop first settled. The window trip acted only afterwards.
     - Lock after a calibration rises only with vctrl between vlo and vhi. Outside it the band steps
       toward the centre and the loop acquires again (bench ``logic``, cases
       ``centre_after_first_lock`` and ``centre_at_bank_end``, 0 failures of 167).
   * - The first case of a first lock outside the window never locked at the slow fit, with vctrl at
       the supply.
     - The case moves the band curves along vctrl as the pump starts, and the next band's lock point
       then lay above 0.80 V, past the fit's last point, where the curve is held flat below the
       target.
     - The case continues each curve 0.2 V past both ends along its end slope.

7 Loop model and tests
======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bandwidth 3.47 MHz at typical, band 7, vctrl 0.35 V, pump code 4.
     - Kvco falls to 242 MHz/V at the window's floor.
     - The pump trim follows the band code (patiq.operating).
   * - Tests of the technique passed with the tank term using the tank's own Q for the loaded Q.
     - pytest.approx adds an absolute tolerance of 1e-12 by default, which is larger than any figure in
       picoseconds or femtofarads or any noise ratio.
     - abs=0 wherever a tested figure is that small. Each of four planted errors in the budget now fails
       a test.
   * - Bandwidth 3.331 MHz at slow (band 6) and 8.624 MHz at fast (band 11) with the trim table of the
       first oscillator (model bench on the schematic, pending rows bandwidth_low and bandwidth_high,
       attempt 1).
     - The trim table was fitted before the oscillator repairs raised Kvco at the fast corner to about
       575 MHz/V.
     - Attempt 2 below.
   * - Attempt 2 at bandwidth_low and bandwidth_high: the model bench rerun at typical, slow and fast on
       the repaired cells (``signoff sim`` of the model bench, schematic), and trim_table() of patiq.operating
       applied to the three new fits over every lock point from 0.35 to 0.80 V. The best table it finds
       still gives 3.41 MHz at typical and 7.19 MHz at fast (model, on those fits); over the points
       between vlo and vhi only, it gives 3.24 MHz at typical. Neither table nor the new fits is
       committed, since both miss.
     - Within one band Kvco changes by more than the window's ratio of 2 from 0.35 to 0.80 V, so no
       single pump code per band holds 3.5 to 7 MHz over the whole lock range of that band.
     - Attempt 3 below.
   * - Attempt 3: a dense vctrl sweep (0.15 to 1.0 V in 50 mV steps, one band a corner, the technique's
       tail code, schematic) showed why. Kvco peaks at 0.46 V at typical and 0.53 V at fast, and at fast,
       where the small swing leaves the varactors' capacitance step narrow, it falls from 574 MHz/V to
       about 230 MHz/V at 0.35 V. The seven-point tuning table of the model bench had hidden half of this.
       Across corners the same band code also sees Kvco differ by up to 2.1 times.
     - A narrow capacitance step and a trim keyed to the band code, which several corners share.
     - The varactors are split into halves biased 0.24 V apart (section 2.1 of the blocks document), the
       model bench samples ten vctrl points, and the pump trim follows the calibrated tail code (codes
       1, 4 and 7 below tail 6, from 6 and from 11). The model bench gives 3.623 to 6.942 MHz at typical,
       3.509 to 5.426 at slow and 3.955 to 6.387 at fast. The margins at typical's top and slow's bottom
       are under 1 %.
   * - The model bench stopped at typical with no value for tail_transfer from one of the oscillator's
       bias-point decks.
     - ngspice wrote a gmin-stepping note to stderr in the middle of the printed value, and both streams
       shared one log.
     - The deck runner writes stderr to its own file and looks for fatal messages in both.
   * - Model against transistors on the 100 ps step (row ``model_agreement``, attempt 2): 21.2, 11.3 and
       29.1 % at typical, slow and fast (bench ``loop``, schematic against model).
     - The worst difference lies in the first ten cycles, not in the tail. At fast, cycle 4, the
       transistors read −40.8 ps and the model −69.9 ps. When en rises, the sink leg pulls at once, but
       the source enable's node rises and kicks pbias up by about 120 mV through the source device's
       gate. The source leg stalls and the sink drags vx from 0.633 to 0.42 V, and the first reset pulses
       then join sinkn and sourcep at vx's level to vctrl. With ref and fb in phase (PFD, pump and bias,
       vctrl held at 0.640 V, slow) the pump moves −34.6 fC in the first two cycles and +49 fC over the
       next 38, while vx overshoots vctrl by 22 mV, against −0.51 fC a cycle once settled. vmid falls by
       20 mV at the enable and recovers over about 200 ns, and the charge does not follow it. Fed into
       the sampled model, the enable's charge moves the slow corner's hold figure by only 0.1 ps. fb's
       alternation (section 5) added about 2 ps at every edge.
     - The count-chain buffer of section 5 gives 16.07 % at typical, 4.79 % at slow and 26.11 %
       at fast, so fast is still open.
       The enable transient is not fixed. Holding both legs on removes it in the short deck, but moves
       the in-phase charge at slow to +3.1 fC. During a preset from 0 V the replica would then hold the
       source off while the sink's 250 µA flows from vx, more than the follower's 180 µA tail, so it was
       not taken (reasoned, not simulated).
   * - The truthful pump gain broke the bandwidth rows. With the PFD and pump's effective gain (a
       charge sweep, 0.83 to 0.93 of the DC current at the sweep's first codes) and the window comparators' input filters on
       vctrl (93.6 kΩ and 2.13 pF at typical), the committed fits gave 2.96 to 5.83 MHz at typical and
       2.88 to 4.43 MHz at slow against 3.5 to 7 MHz (model, offline on the fits of the split varactor
       with the measured gain ratios).
     - The model took the pump's DC current and left out the comparators' series branch. The gain
       falls toward both ends of the window, and at typical the lock points' Kvco spans 245 to
       472 MHz/V, so the spread of the bandwidth grew from 1.92 to 1.97 of the window's 2.0.
     - The bias block's pump reference became a base of 16 units with weights of 1, 2.45 and 10 units,
       the trim codes 0, 3 and 7, and the filter's R 8.19 kΩ. The pump's current compresses above
       about 250 µA at slow (code 7 at 25 units gave 289 µA, not 328), which set the top weight.
       The model bench then gave 3.517 to 6.929 MHz at typical, 3.701 to 5.590 MHz at slow and 3.800
       to 6.498 MHz at fast (bench ``model``, schematic blocks, model), and 3.511 to 6.920, 3.684 to
       5.575 and 3.801 to 6.503 MHz once the gain sweep carried the wide-pulse detector.
   * - A straight line through the gain at vlo and vmid put the gain at 0.35 V 7 % too high (228
       against 211.7 µA at typical, code 4).
     - The pump's gain falls faster below vlo than between vlo and vmid.
     - The sweep runs at 0.35 V, vlo, vmid, vhi and 0.80 V, and the lock points interpolate between
       them. Between vlo and vmid it still reads 2 % low at 0.50 V (273 against 278.5 µA at typical,
       loop bench's own sweep at its lock point), which puts that point's bandwidth at 7.06 MHz in the
       loop bench's model against 6.93 MHz in the model bench. This is open (``pump_gain_levels``).
   * - The comparators' input pole was to move a decade away from the crossover.
     - The comparator cell also serves the amplitude comparator. A pole below 0.23 MHz (a decade
       under the least crossover, 2.3 MHz) needs 0.7 µs or more, and the amplitude trim reads amp_hi
       0.48 µs after each code change. A pole above 43 MHz needs 4 ns or less and lets through the
       kick that now reaches 0.34 fC of the 0.5 fC allowed at fast through 200 ns.
     - Not moved. The model carries the branch as its R and C instead, and the trim covers the 7 %
       of bandwidth it takes. The comparator needs its own filter per use, or a kick-free input
       stage, before its pole can move.
   * - With the quiet pump enable the loop deck's operating point failed its gmin and source
       stepping, and ngspice sat in its transient operating point for over ten minutes (typical).
     - The pump's steering node vx and its follower's input start free while vctrl is held.
     - The deck's initial conditions hold vx and the follower's input at vctrl as well. The
       operating point then converges by dynamic gmin stepping in 4 s.
   * - With the dn gate's pull-down at 0.75 µm the loop deck's operating point failed again: the
       direct iteration, both gmin steppings and source stepping failed, and the transient operating
       point ran for over 30 minutes (typical, free run).
     - Not traced further. The same deck with the pull-down at 0.72 µm converged by source stepping
       in 14 s, so the decks sat at the edge of ngspice's stepping.
     - The loop decks set ``noopiter``, which goes straight to dynamic gmin stepping. The free, lock
       and in-phase decks then converge at all three corners in seconds (operating point and 50 ps of
       transient, each deck alone).
   * - Model against transistors on the 100 ps step (row ``model_agreement``, attempt 2 with the split
       varactor): 31.4, 179.0 and 27.3 % at typical, slow and fast (bench ``loop``).
     - One run was compared with the model, so the figure held the start-up. At slow the divider's
       first period after its start was 178 ps long, and at typical and fast the pump's enable moved
       vctrl in the first cycles. The model also took the pump's DC current and left out the
       comparators' branch.
     - The bench runs the lock run and an in-phase run side by side and compares their edge-by-edge
       difference with the model on the effective gain and vctrl's whole load. On the design with the
       quiet enable and the wide-pulse detector it gives 2.29, 2.75 and 5.27 % at typical, slow and
       fast (bench ``loop``, schematic against model, all three corners in one run). A gain factor and
       an extra lag fitted to the residual are 1.047 and 1.02 ns at typical, 1.028 and 2.08 ns at
       slow, 1.109 and 1.83 ns at fast. With the dn pull-down at 0.75 µm the CI run gives 2.31, 2.81
       and 5.18 %.
   * - With ``wcomp`` on vctrl the loop left the window: 3.84 to 7.32 MHz at typical and 4.16 to
       7.05 MHz at fast, least margins 54.7° at typical and 54.4° at slow (``patiq.loopgain`` on the
       earlier fits with the new branch, not a bench run).
     - The old comparators' branch was about 94 kΩ across vctrl near the crossover. Its conductance
       damped the filter's high pole, and the trim and R had been centred with it in the loop.
     - R 7.91 kΩ, C1 28.1 pF and the mid trim code 2. The bench ``model`` gives 3.679 to 6.888 MHz
       and 56.84° at typical, 3.985 to 5.765 MHz and 55.99° at slow, 4.075 to 6.836 MHz and 57.66°
       at fast. R alone could not do it, because ``filter_r`` misses at fast below 0.93 of the old R.
   * - The pump mirror fault escaped ``lock_bandwidth`` after the re-centre: 4.161, 4.985 and 3.636 MHz
       at typical, slow and fast (bench ``gain``, fault applied).
     - The fast lock point's bandwidth rose from 6.325 MHz (CI run of commit f958552) to 6.686 MHz
       (bench ``gain``) without the comparators' old branch, and the fault keeps 0.54 of it.
     - The fault's entry names ``bandwidth_low`` (bench ``model``), which reads 2.357 MHz at fast and
       2.320 MHz at typical with the fault.
   * - Bandwidth 4.426 to 8.219 MHz at fast, 7.873 MHz at the lock point, once each band's tuning was
       taken at the tail code that the amplitude trim leaves there (bench ``model``, schematic blocks,
       divider extracted, amp 8, the design of commit c8d99b5). At the budget's tail code the bench
       had read 4.075 to 6.836 MHz (CI run of commit 02232a7).
     - The trim's target is the amp register, one code for every corner, and the peak detector's level
       at rest follows the corner, 53 mV under vamp at fast against 86 mV at typical and 116 mV at slow
       (amp 8). The trim left tail 3 at fast (0.47 to 0.55 V of swing) and 6 to 7 at typical, where the
       budget had 5 and 7, and Kvco rose by about 20 % at fast. Every bench had taken the budget's
       code, and the model bench's own trim rule took the least code that reaches the target, one code
       above the logic's.
     - The benches take each band's code from the logic's five trim steps (``operating.trim_code``),
       and the row ``trim_rule`` holds the rule to the RTL's cold start. A first repair (amp reset to 9,
       steps 7 and 13, the pump base 8 % lower, commit 0e4fa5c) met the bandwidth rows but left slow at
       tail 16 to 19 with about 1.3 V of swing, and a clean-clone CI run of that design missed ``band_coverage`` at
       slow (1.5766 steps). vamp now hangs below a follower like the detector's, which leaves about a
       fifth of the spread, and the steps sit at 8 and 12. The bench ``model`` gives 3.732 to 6.375 MHz
       and 57.62° at typical, 3.898 to 5.895 MHz and 55.83° at slow, 3.856 to 6.209 MHz and 57.91° at
       fast (design of commit 24835ec).
   * - The ten-cycle transistor check at slow counted 34 oscillator cycles in its first feedback period
       (row ``loop_count``, the clean-clone CI run of the design of commit 0e4fa5c).
     - The whole deck's divider chain starts from its initial state, and its first output period ran
       two oscillator cycles long. The check aligned the reference with fb's first edge after the
       enable, so that period was counted.
     - The whole deck's runs count from fb's second edge. A first try with the pump released at 1 ns
       moved the filter 4.97 mV away from lock in the first counted cycle at slow (row
       ``loop_correction``, own run), because the PFD answered fb's first edge with a dn pulse that
       lasted until the reference's first edge, so the pump is now released between fb's first two
       edges.
   * - The logic bench's case ``calibrate_cold_run_hot`` at 2 mV/K never locked at −40 °C with the new
       fits (4 failed checks, clean-clone CI run of commit c5a798d).
     - The case took the typical fit 67 K from its own temperature, which shifts its curves 134 mV. The
       search then picked band 6, whose curve ends at 7.994 GHz, short of 8.0 GHz, and the plant holds a
       curve flat past its fitted points. With the earlier fits the same band ended at 8.012 GHz.
     - The case takes the fit measured at −40 °C, so the calibration runs on measured curves and only
       the heating leans on the drift. Every check of the bench passes (``signoff sim`` of the bench
       ``logic``). Curves that go on past their points instead broke ``auto_recalibration``.

8 Corner crossings
==================

The failures below were met when each block's shortest bench was run once at the crossings of section 7
of the blocks document (``make crossings``, schematic). The first sweep ran before the pump's quiet
enable, and the pump's benches were run again after it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vmid sat 5.86 to 8.27 mV above 0.575 V at fast_hot (ff, 125 °C, 1.14 to 1.26 V) against the 5 mV
       of the row ``vmid_centre`` (bench ``bias``).
     - vbg reads 0.6048 V there against 0.5992 V at typical, and vmid is vbg times a resistor ratio,
       which held within 0.1 % at every corner. Side decks of the bandgap with its bias load (op at
       1.14 V) split the 5.6 mV. The temperature gives 1.7 mV (0.6009 V at tt and 125 °C), the bipolar
       spread −1.5 mV (0.5994 V with HBT at bcs, tt, 125 °C) and the MOS process 4.0 mV (0.6049 V at ff,
       125 °C, HBT typical). The bandgap amplifier's input offset goes from −0.03 to −0.80 mV between
       tt and ff at 125 °C, and R3/R1 (4.36) carries it onto vbg. Its pair currents then differ by
       28 nA (2.107 against 2.078 µA), because the start-up kick device M14 (1/0.5 µm, gate at 5 mV)
       leaks 37.7 nA out of pg at ff and 125 °C (10.7 nA at tt and 125 °C, 0.2 nA at typical), less
       the 8.1 nA that the en switch M11 leaks into pg.
     - First attempt: M14 lengthened to 5 µm. vbg at fast_hot falls to 0.6005 V, vmid reads 1.80 to
       3.61 mV there, the bandgap still starts in 0.95 to 1.015 µs, and every row of ``bandgap`` and
       ``bias`` is met at typical, slow and fast and at the four crossings (section 7.2 of the blocks
       document). In the side decks M11 at L 1 µm moved the offset the wrong way (−1.06 mV), and M14
       at 2 µm left −0.21 mV (vbg 0.6024 V at fast_hot).
   * - pump_current read 221.4 µA at slow_bcs against 225 µA (bench ``cp``).
     - The bench's bias resistor at bcs gives 26.96 µA, the pump then delivers 238.7 µA (a ratio of
       8.86), and the bench scaled that linearly to 25 µA. The ratio falls with the current, because the
       sink MNS is short of drain voltage. At slow_bcs its drain sits at 0.128 V with the resistor's
       current and 0.133 V at 25 µA, where its gds is half its gm (0.92 and 1.80 mS), against 0.157 V
       and a tenth at typical. Its cascode's gate is the bench's vmid, 0.546 V at 1.14 V, and the
       cascode takes 0.40 V of it. At exactly 25 µA the pump gives 227.96 µA at slow_bcs and 227.95 µA
       at slow, the same devices with the other rppd corner, so the linear scaling misread both.
     - First attempt: the bench trims a source in series with its bias resistor for exactly 25 µA
       before it reads ``pump_current`` and keeps the resistor's current for every other figure. The
       row reads 227.96 µA at slow_bcs (``signoff sim crossings/crossings.toml cp --corner slow_bcs
       --samples 0 -j 1``, schematic) and 255.19, 227.95 and 265.68 µA at typical, slow and fast
       (``signoff sim signoff/patiq.toml cp --corner CORNER``, schematic), with every other figure of
       the bench as in the blocks document, section 4. The cell was not changed. In a DC side deck of
       the pump alone at exactly 25 µA, MNC and its replica at twice their width (160/1 and 40/1 µm)
       with MNB at 7.32 µm gave 254.3, 244.6 and 262.1 µA at typical, slow_bcs and fast. That sizing
       was not kept, because the transient rows of ``cp``, ``enable_kick`` and ``pfd`` were not run
       with it.
   * - pump_phase_charge was missed at every crossing, worst 21.99 ps at fast_hot (bench ``cp``),
       21.50 ps with the quiet enable, and 21.10 ps with the detector on the PFD and the dn pull-down
       at 0.75 µm.
     - At 1.14 V and 125 °C the dn switch has little gate drive above vctrl 0.80 V, as at slow.
     - Listed (``pump_charge_crossings``) beside the open row.
   * - The pfd bench stopped at slow_cold with no operating point (gmin and source stepping failed, every
       node NaN).
     - The deck holds three TSPC stages and has no ``rshunt``, unlike every other deck that holds them.
       At ss and −40 °C the floating dynamic nodes leak too little to give the matrix a DC path.
     - ``.options rshunt=1e9`` in the pfd deck, as in the other decks that hold TSPC stages. The bench
       then runs at slow_cold (pfd_zero −2.79 ps with the detector on the PFD's outputs, pfd_reset
       173.4 ps, which is open at slow as well).
   * - The technique bench stopped at slow_cold with ⟨R_IN⟩ = −2.87 MΩ at tail code 9.
     - The gates' in-phase loss passes through zero between codes 7 (+7.5 MΩ) and 11 (+2.3 MΩ), about
       1e-4 of the tank's loss, and the budget refused any negative value. The sign holds at steps two
       and four times finer, but the rest of the tank's loss is known only to about 3e-4 at the bench's
       step.
     - A gate conductance of either sign below 3e-4 of the rest's is taken as no loss, and a negative one
       beyond it still stops the budget ("Amplitude-optimal tank bias", section 1.3). The bench then
       chooses code 9 at slow_cold (gate share −99 ppm), with tail_reach 1901 mV and tail_reserve 22
       codes (bench ``technique``, schematic, divider extracted).
   * - div2 and buffer printed no figure at slow_bcs.
     - cml2cmos has too little gain at 4 GHz at ss, 125 °C and 1.14 V, as at slow.
     - Listed (``buffer_slow_bcs``) with ``buffer_slow``. The cell is to be redesigned.

9 Divider layout
================

The failures below were met while ``cml_div2`` was drawn in Magic. DRC and LVS come from ``signoff run
signoff/cml_div2.toml`` and the divider figures from its bench ``div2_fmax`` (extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every source and drain was extracted on the substrate net, with all ports shorted.
     - ``findlabel`` fails when the box still belongs to the previously loaded cell, so every terminal
       offset read as zero and the vias landed on the wrong stripes.
     - The terminal lookup sets the box inside the generated cell before ``findlabel``.
   * - EXTB.b: EXTBlock space 0.31 µm between the bars of the load array.
     - Each rppd body grown by 0.18 µm leaves 0.12 µm between bars 0.48 µm apart.
     - The EXTBlock step closes gaps under 0.32 µm before it writes the layer.
   * - M2.d and M4.d: Metal2 and Metal4 pads under 0.144 µm² at the bias feeds and the MIM tabs.
     - A lone 0.3 µm via pad is 0.09 µm².
     - Those pads are drawn 0.3 by 0.6 µm.
   * - The first drawn divider halved only up to 7.0 GHz at typical (bench ``div2_fmax``), against
       13.41 GHz on the schematic.
     - 20 fF between i and ib and 17 fF between ck_p and ck_n: antiphase buses ran side by side over
       the whole cell height, and the two drain tracks of each row were neighbours.
     - Buses of antiphase nets are separated by another bus, each bus spans only its own rows, and the
       tail track runs between the drain tracks. Typical rose to 9.0 GHz, slow stayed at 6.94 GHz.
   * - div2_fmax still missed 8.8 GHz at slow: 7.22 GHz with one-finger units at 1.1 µm pitch and the
       MIMs moved beside the clock rows.
     - About 28 fF of wiring on each output. With the output wiring removed from the extracted
       netlist the slow figure is 9.75 GHz, with the clock or tail wiring removed it moves by 0.2 to
       0.8 GHz only.
     - Adjacent fingers of one device share a PCell with the drain in the middle, the rows start at the
       ring and the loads sit beside the latch rows: 19 to 20 fF on each output and 7.97 GHz at slow
       (10.03 GHz with the output wiring removed).
       Listed (``cml_div2:spec:div2_fmax``). By drawn length, row tracks make about 60 % of each output's
       wire, the load track a quarter and the bus the rest, so the output wiring can fall to about 8 fF only with compact pair cells
       whose drains are strapped locally, in place of full-length row tracks to a side channel.
   * - M3.b and M2.b: notches of 0.005 to 0.135 µm on the output tracks, where a via pad sat close
       to the strap's pad.
     - The tracks were 0.22 µm wide and every via pad 0.3 µm, so two pads closer than 0.21 µm left a
       notch between them.
     - The output tracks are drawn 0.3 µm wide, as wide as their pads.
   * - M2.b: 96 spaces of 0.20 µm between the drain taps and the source via pads.
     - With contacts over 60 % of the finger, the drain taps moved to 0.50 µm from the tail track,
       and the 0.3 µm pads then came within 0.20 µm of the source pads.
     - Drain taps at 0.52 µm from the tail track.
   * - LVS: every output lacked its drains with contacts over 20 % of the finger.
     - The contact stripe then ends 0.19 µm from the finger's middle, short of the drain taps at
       0.52 µm.
     - Contacts over 40 % of the finger, where the tap pads still touch the stripe. The contact
       stripes' own coupling to the tail fell from 0.27 to 0.11 fF a side against full contacts.
   * - div2_fmax reached 8.72 GHz at slow with the redrawn layout (bench ``div2_fmax``, extracted),
       with 10.6 to 12.1 fF of wiring on each output.
     - About 1.3 fF of each output is the coupling of the contact stripes to the tail inside the
       PCells, nearly 2 fF the load's heads and pads, and the rest the tracks that an ABBA row needs from its
       first to its last finger.
     - Design change: 1.2 times the latch current at the same swing (mirror diode 0.65 µm, loads
       2.4 µm wide). Slow then reaches 9.56 GHz.
   * - The first current step lowered the swing: 0.420 V against 0.468 V at typical (bench ``div2``,
       schematic), and 1.5 times the current with 3 µm loads fell to 8.25 GHz at slow.
     - A smaller mirror diode raises the clock devices' mean current less than the mirror ratio,
       because the clock swing sets much of it. With the diode at 0.83 µm the current rose 1.11
       times while 2.4 µm loads cut R by 1.2.
     - The diode went to 0.65 µm, where the current rises 1.22 times (div_ma 3.67 against
       3.00 mA) and the swing stays at 0.459 V.
   * - LVS: the mirror diode's drain was open after its width fell to 0.65 µm.
     - The riser from drain to gate started 0.3 µm above the stripe's middle, above the shorter
       stripe's end (M1.b flagged the gap).
     - The riser starts at the middle of the stripe.
   * - The layout fault of ``signoff/cml_div2.toml`` ended in an error rather than a catch (CI run of
       commit f958552), once ``make layout`` also made the grouped netlist.
     - The fault's build was ``make layout``, which now runs ``signoff extract``, and that refuses a
       layout that does not match its schematic, so the build failed before LVS could judge it.
     - The fault builds the GDS alone (``make build/gds/cml_div2.gds``), and LVS catches it again.
   * - Merging a device's fingers into one ``ng`` instance changed the divider's capacitance.
     - With given diffusion areas the kit's model takes the junction's gate edge once for the device,
       so three 2 µm fingers showed 4.07 fF of drain capacitance merged against 4.90 fF apart
       (one-device AC deck, typical).
     - Fingers are grouped with ``m`` and their mean areas, which gives Magic's waveform.

10 Differential output converter
================================

The failures below were met when ``cml2cmos`` was redrawn as one differential converter a pair: a CML
preamplifier with rppd loads, AC-coupled self-biased inverters on both phases and weak cross-coupled
inverters, with every PMOS in the edge path at L = 0.2 µm and the input pair at L = 0.25 µm. None of the
trial cells was kept, so the single-ended cell stays. The figures are schematic and come from a trial
buffer bench (divider at 0.3 V a side through 200 Ω, each output into 50 fF and a TSPC clock input, en
rising at 0.5 ns, edges from 4 ns) and from the bench ``quad``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The divider stopped at slow with a 15 µm input pair on each output (i between 0.88 and 0.93 V).
     - The pair's gate load, on top of the 3 fF wire, is more than the divider's loads drive at ss,
       125 °C and 1.14 V.
     - Pair cut to 10/0.25 µm, where the divider swings 0.74 to 1.03 V at slow.
   * - The preamplifier's gain (the slope of its differential output over the divider's, each at its
       crossing) was 1.0 to 1.1 at slow with the converter behind it, 1.4 with 20 fF and 1.6 with 10 fF
       on each output.
     - The divider's common mode is 0.91 V at slow, so each load can drop only about 0.3 V before the
       pair leaves saturation (with 700 Ω loads and a tail of little more than the en switch, the
       drains sat at 0.57 V). The gain is then about twice that drop over the overdrive, less the load
       pole at 4 GHz.
     - Open. A gain of 2 at slow needs a wider pair than the divider drives.
   * - A self-biased inverter on the output (24/0.2 µm PMOS, 9/0.13 µm NMOS) swung 0.26 V at slow and
       0.74 V at typical from the preamplifier, and 0.31 to 0.83 V at slow from a ±0.3 V sine in a side
       deck.
     - At its trip point the inverter runs near threshold (24 µA/µm of NMOS at 0.6 V against 400 µA/µm
       at 1.2 V, typical), and a PMOS at 0.2 µm carries 128 µA/µm at full drive, about a third of the
       NMOS, so its gm over 50 fF and its own drains is too low at 4 GHz.
     - Open.
   * - Three- and four-stage trials (self-biased stage, then DC-coupled inverters to a 24/9 µm driver)
       gave 141 and 188 ps of delay at typical and 25 to 34 % duty at slow. With three stages the delay
       σ of one converter was about 2.7 ps and the I-to-Q skew σ 3.93 ps (20 samples, typical), and ``quad``
       read 1.37 to 13.76° over 20 samples.
     - Every stage's edge takes 40 to 60 ps, so the trip-point mismatch of each DC-coupled stage is
       worth picoseconds, and once the self-biased stage misses the rails its mean differs from the next
       trip point by tens of mV. A 16/0.2 µm PMOS with a 6 µm NMOS takes 56 ps from mid-swing of a 6/2.25 µm
       inverter's output to its own mid-swing into 65 fF (typical).
     - Open. The committed cell keeps its quadrature figure.
   * - The self-biased stage's input sat 90 mV above its output.
     - An NMOS-only switch in the feedback path closed at the input node conducts less as that node
       rises, so it rectified the 0.5 V swing.
     - A transmission gate in its place.
   * - With a second inverter the outputs sat at vdd and drew 1.3 mA when disabled.
     - The input pull-down held the outputs low only for an odd number of inversions, and the weak
       latch then fought the inverters that drive it.
     - The input is pulled to the rail that sets the outputs low, and the latch is cut by a header or
       footer on the side that is off. Disabled current 0.09 to 0.2 µA, outputs below 1 mV.
   * - With the edges taken 3.5 ns after en rose, the four outputs of one trial read 35.3 to 43.6 %
       at typical, and out and outb of one converter differed by 6.3 %. In the bench ``quad``, which
       holds en high from the start, an AC-coupled trial read 20.5° with no mismatch at all.
     - Each self-biased stage settles through its feedback rppd into its coupling MIM, about 1 ns for
       15 µm of 0.5 µm rppd (7.8 kΩ) and a 10 × 10 µm MIM (152 fF), and a chain of such stages
       settles more slowly. The quad deck starts the divider split, which charges the coupling
       capacitors differentially. The same trial read 1.69° with the edges taken from 9 ns and 0.29°
       from 19 ns, and the four duties of the first one agreed within 0.3 % from 9 ns.
     - Feedback rppd cut to 4 µm. The nominal error in ``quad`` then fell to 0.38° in the bench's own
       window, and the four duties in the trial bench agreed within 0.6 % from 4 ns.
   * - The divider alone was off quadrature by 0.28 to 2.25° over the 20 samples of ``quad`` at
       typical, measured at the differential crossings of its own outputs with two trial converters
       as its load.
     - Mismatch in ``cml_div2`` itself. In its worst sample the converters have about 0.75° (0.5 ps)
       of the row's 3° left.
     - Open. The row holds only if each converter adds well under 0.5 ps of delay σ to its rising
       edge, or if the divider's own share shrinks.
   * - A chain that reaches the rails (self-biased 16/6 µm, then DC-coupled inverters of 12/4.5, 24/9
       and 48/18 µm, every PMOS at 0.2 µm) gave 50.7 to 50.9 % duty at typical with the edges taken
       from 9 ns, 218 ps of delay and 5.7 mW a pair, but ``quad`` read 6.5 to 18.1° over six samples
       (14.4 to 27.9° at half the widths), with the edges from 5 ns. The delay σ of a path was 2.8 to
       4.6 ps (4.3 to 7.6 ps).
     - In the worst sample the self-biased stage's outputs cross 0.6 V within 1.3 ps of each other on
       all four paths, but the spread grows to 4.8 ps after the first DC-coupled inverter and 14.1 ps
       after the second. At a fanout of two each inverter takes 50 to 60 ps an edge at 4 GHz and stops
       up to 0.2 V short of a rail, so the trip-point and drive mismatch of every stage is worth
       picoseconds. Doubling the widths cut σ only by a factor of 1.7.
     - Dropped. A DC-coupled inverter after the self-biased stage cannot meet the quadrature row at
       these edge rates.
   * - With every stage AC-coupled and self-biased (8/8, 12/12 and 40/12 µm, PMOS and NMOS at 0.2 µm,
       feedback rppd 4 µm), duty was 48.6 to 49.2 % at typical and 51.3 to 51.5 % at fast, but
       ``quad`` read up to 4.20° over 20 samples at typical (mean 2.13°).
     - The delay σ of a path grows from 0.3 to 0.6 ps at the preamplifier's outputs to 0.7 to 1.0 ps
       at the converter's outputs, and the worst samples add this to the divider's share. In six
       samples with the edges from 9 ns the outputs' σ was 0.5 to 0.7 ps with the NMOS at 0.2 µm and
       0.7 to 1.1 ps at 0.13 µm, where 2 nm of L moves the current 2 %.
     - Open. This was the best trial at typical and fast, and it fails at slow (below).
   * - At slow no trial reached the rails. The AC-coupled chain above swung 0.21 to 0.57 V at its
       outputs, and a second CML stage (8 to 16 µm pair at 0.25 µm, DC-coupled, or AC-coupled with its
       gates biased near 0.85 V) swung only 0.36 to 0.38 V a side.
     - At ss, 125 °C and 1.14 V every stage has a gain of about 1 at 4 GHz. The divider swings 0.31 V
       peak to peak a side and the preamplifier gives 1.0 to 1.4 of gain. An inverter at its trip
       point runs near threshold, so a self-biased stage gave 0.55 to 1.1 whatever its size (4/2 to
       8/8 µm) and feedback rppd, and the chain cannot grow its swing.
     - Open. The slow corner needs about twice the gain a stage gives at 4 GHz with the PMOS at
       0.2 µm and the input pair at 0.25 µm.
   * - Cross-coupled inverters of 3/1.1 µm at the outputs of a 12/4.5 µm self-biased stage gave
       34.4 % duty at typical (edges from 9 ns), and of 6/2.2 µm held the outputs stuck. At the outputs
       of the AC-coupled chain the latch left the duty where it was (45.3 to 45.8 % against 45.8 to
       46.1 %).
     - The weak latch left the stage at 0.28 to 0.89 V, and the inverter behind it turned that swing
       into a mean of 0.67 V. The strong one holds against the 0.5 V drive from the preamplifier. At
       the outputs the duty error comes from the rounded top of the rising edge (1.09 V at most),
       which the latch does not correct.
     - Open. A driver of 40/12 µm in place of 32/16 µm moved the duty from 46 % to 49 %.
   * - A self-biased stage kept linear by its load (12/4.5 µm into a 24/9 µm inverter, feedback rppd
       6 µm) swung 0.30 to 0.82 V around 0.58 V, but the inverter behind it sat at 0.50 to 1.10 V (mean
       0.80 V), and a 48/18 µm driver stayed below 0.42 V.
     - At the ends of the swing the PMOS gets 0.9 V of gate drive against 0.82 V for the NMOS, and both
       are near threshold at 0.6 V, so the pull-up wins most of the cycle. A scaled copy of the
       self-biased stage has the same trip point but not the same large-signal balance.
     - Every stage AC-coupled and self-biased, as in the rows above.
   * - No trial came near the 80 ps delay budget. Typical delays were 120 to 230 ps, and the
       AC-coupled chain gave 164.6 ps at typical and 122.4 ps at fast.
     - A PMOS at 0.2 µm costs 1.93 fF per µm of gate against 1.30 fF at 0.13 µm (typical, 0.6 V, 1 GHz,
       one-device deck), and an NMOS at 0.13 µm 1.42 fF. In these trials a stage kept a gain above 1 at
       4 GHz only up to a fanout of about two, so 50 fF and a TSPC input take three to four stages
       after the preamplifier, at 40 to 60 ps each.
     - Open. The AC-coupled chain drew 4.04 mW a pair at typical and 5.62 mW at fast.
   * - A converter that builds its swing in current mode fails at slow. The trial had a preamplifier
       (10/0.25 µm pair, tail 10 times the reference, 2 × 4 µm rppd loads), a second CML stage
       (12/0.13 µm pair, tail 25 times the reference, 2 × 6 µm rppd loads, 8/0.13 µm cross-coupled
       PMOS), then a MIM-coupled self-biased driver (16/0.16 µm PMOS, 8/0.13 µm NMOS, 1 × 8 µm
       feedback rppd) on each phase. In the bench ``buffer`` at slow (converter from a trial netlist,
       extracted divider) the output swung 0.27 V with 43.5 % duty, and ``quad`` read 14.36° with no
       mismatch.
     - At slow the divider swings 0.19 V peak to peak a side into the 10/0.25 µm pair (0.30 V into a 4
       or 5 µm pair). The tails are mirrored from a V/R reference (23 µm of 1 µm rppd into a 2/0.5 µm
       diode), which gives 60 µA at slow against 80 µA at typical, and with a 5 × tail the
       preamplifier's tail node sat at 0.38 V. The preamplifier gave 0.15 to 0.17 V a side with tails
       of 5 to 16 times the reference and loads of 1.5 to 4 squares, and the second stage 0.31 V.
       With the reference doubled and the loads halved, the current of two converters rose only from
       5.1 to 6.4 mA, because the tails left saturation.
     - Open. The second stage gives a gain of about 2 at slow, but the preamplifier and the driver stay
       near 1.
   * - The second CML stage did not swing near the rails. At typical an 8/0.2 µm pair with rppd loads
       alone swung 0.61 to 0.96 V, and an 8/0.13 µm pair with the cross-coupled PMOS 0.32 to 1.03 V.
       The 12/0.13 µm stage above swung 0.41 to 0.72 V at slow.
     - The low level of an NMOS pair cannot fall far below the tail node, which sits a Vgs under the
       input's high level (0.5 to 0.65 V at typical). The cross-coupled PMOS raises the gain but not
       the headroom.
     - Open. Behind the MIM the self-biased driver turned about 0.6 V at its gate into 0.97 V at
       typical and 1.21 V at fast, but 0.26 V into 0.27 V at slow.
   * - The same converter missed the quadrature row at typical and fast. ``quad`` read 0.92 to 4.54° over
       20 samples at typical and 1.06 to 3.89° at fast (four and three samples outside, the worst in
       sample 9 at both corners), with 0.66 and 0.97° nominal. The bench ``buffer`` gave 48.4 % duty,
       0.97 V of swing, 107.8 ps of delay and 4.7 mW a pair at typical, and 49.9 %, 1.21 V, 80.6 ps and
       6.3 mW a pair at fast. Disabled, the converters drew 0.38 µA with the outputs below 0.1 mV.
     - The delay σ of each output is 0.58 ps at typical, from one-at-a-time shifts of L, Vt, mobility
       and resistance in a nominal ``quad`` run (table below). The driver's PMOS at L = 0.16 µm gives
       0.51 ps of it. The divider alone reads 0.31 to 2.30° over the same 20 samples at its own
       differential crossings, but only 0.82° in sample 9, so the converters set the worst sample.
     - Open. Each output's delay σ must fall to about 0.3 to 0.45 ps for the worst sample to stay
       under 3° with the divider's share.
   * - Lengthening the driver's PMOS did not cut its share. Per 2 nm of L the rising edge moved 0.73 ps
       with 16/0.13 µm, 0.81 ps with 24/0.13 µm, 0.51 ps with 16/0.16 µm, 0.45 ps with 16/0.18 µm and
       0.44 ps with 16/0.2 µm (duty 45.6 %, swing 0.87 V, 117 ps at typical). A 24/0.2 µm PMOS with
       the second stage's pair at 0.2 µm swung 0.61 V with 41.3 % duty.
     - A longer PMOS moves its current less per nanometre but slows the rising edge that the second
       stage can drive, and the delay shift is the edge time times the current's shift.
     - Open. A faster edge at the driver's gate is needed before a longer PMOS pays.
   * - Cross-coupled inverters between out and outb did not help. At 4/2 µm the driver's PMOS share
       rose to 0.57 ps and the duty fell to 45.0 %. At 8/4 µm the latch held one phase, with 55.9 and
       32.4 % duty and 54° in ``quad`` with no mismatch.
     - The latch's own PMOS pulls out up only once outb has fallen, after the driver has done most of
       the edge, and the stronger latch overrides the 0.6 V drive from the coupling MIM.
     - Dropped.

   * - A preamplifier with a real tail (a 20/0.5 µm NMOS mirroring a 2/0.5 µm diode fed from en through
       25 µm of 0.5 µm rppd, about 0.4 mA) swung 0.80 to 1.02 V a side at slow, a gain of about 1. A
       second stage with a 20 to 30 µm pair at 0.25 µm added nothing (0.27 V peak to peak). These and
       the rows below come from trial decks built from the benches ``buffer`` and ``quad`` with the
       extracted divider and two converters of the two-output form.
     - With the pair on it the divider swings only 0.78 to 0.99 V at slow. A 10/0.25 µm pair at 0.4 mA
       has about 0.2 V of overdrive, so it does not switch fully, and at 0.25 µm and 20 µA/µm its fT at
       slow is only about 10 GHz by estimate. The output pole (about 40 fF and 1.15 kΩ) sat near 3.5 GHz.
     - Three stages, the second and third at L = 0.13 µm (12 µm and 20 µm pairs, tails of 45 and
       120 µm at 0.5 µm, rppd loads of 1 × 3 and 1 × 1.5 µm). The third stage swings 0.43 to 0.98 V
       a side at slow.
   * - Cross-coupled PMOS of 2 to 8/0.2 µm across the loads of one or all three stages cut the third
       stage's swing at slow from 0.47 to 0.38 to 0.45 V.
     - Every stage is limited by its bandwidth at 4 GHz, not by its load's headroom, so the negative
       conductance only adds capacitance.
     - Dropped.
   * - With 0.55 V a side from the third stage, no CMOS end reached the rails at slow. One AC-coupled
       self-biased driver (24/8 µm) swung 0.26 to 0.84 V, two stages (16/16, then 40/12 µm) 0.27 to
       0.85 V and three (8/8, 16/16, 40/12 µm) 0.34 to 0.86 V. ``quad`` read 4.54 to 7.41° at slow
       with no mismatch, and its spacing errors moved between 0.6 and 7.4° from cycle to cycle.
     - At slow a PMOS at 0.2 µm carries 77 µA/µm at full gate drive and 0.57 V on its drain, against
       202 µA/µm for an NMOS at 0.2 µm (one-device deck). In a side deck driven by an ideal 4 GHz sine,
       a 10/5 µm stage (NMOS at 0.13 µm) into a 24/9 µm driver swung 0.31 to 0.72 V with its input at
       0.12 to 0.91 V, and 0.23 to 0.82 V with 40 µm of feedback rppd in place of 4 µm. The 4 µm rppd
       (about 2.1 kΩ) carries 0.38 mA with 0.8 V across it.
     - Open. The slow corner still needs a CMOS stage that reaches the rails at 4 GHz from about ±0.25 V.
   * - With the third stage driving one AC-coupled driver (24/8 µm, 13 µm MIM), ``quad`` read 3.94 to
       4.09° over 20 samples at typical (mean 1.79 to 2.03°) and 3.75° at fast (mean 1.99°). The delay
       σ of a path was 0.46 to 0.75 ps at typical.
     - With the mismatch of the converter switched off, device group by device group (``mm_ok=0``, for
       analysis only), the divider alone gave 2.12° and a path σ of 0.28 to 0.33 ps. The input pair
       raised σ to 0.31 to 0.38 ps, the driver with its MIM and feedback rppd to 0.35 to 0.53 ps, and
       the second and third stages to 0.41 to 0.50 ps, of which their 1 µm wide rppd loads alone gave
       0.35 to 0.41 ps. Loads 2 µm wide at the same resistance cut the worst sample from 4.04 to 3.94°.
     - Open. Doubling the width of the driver (48/16 µm) or of the second stage (24 µm) moved σ by
       less than 0.1 ps.
   * - A 48/16 µm driver behind an 18 µm MIM read 11.8° on average in ``quad`` over 20 samples at
       typical (worst 13.8°), because out and outb were 6.5 ps apart.
     - The larger coupling MIM had not settled by 5 ns, when the bench takes its edges.
     - MIM at most 13 µm square before a 24/8 µm driver.
   * - The three-stage preamplifier with one driver drew 8.0 mW at slow, 12.0 mW at typical and 15.3 mW
       at fast for the outputs block (two converters and four TSPC loads). Typical duty was 49.8 to
       49.9 %, delay 128.6 ps and rise time 50.5 ps. At fast the duty was 50.1 to 50.4 % and the
       delay 104.8 ps.
     - The tails mirror an rppd reference on en, so their current grows from slow to fast with the
       supply and the kit's resistor and threshold corners, while the swing at slow sets their size.
     - Open. A tail current that does not follow the corner would cut the typical and fast power.
   * - At slow, cross-coupled inverters (PMOS at 0.2 µm) between out and outb of the single-driver
       converter left the outputs at 0.28 to 0.80 V with 3/1 µm, gave 28.1 to 60.1 % duty with 6/2 µm,
       and with 10/4 µm reached the rails but missed edges (15.5 to 64.2 % duty).
     - The latch pulls the outputs to the rails only when it is strong enough to override the driver,
       and it then holds a state against the next edge as well.
     - Open.

The delay budget at typical of out in the current-mode trial above (second CML stage of 12/0.13 µm,
driver PMOS of 16/0.16 µm) is given below. Each device's L was moved by 2 nm,
its Vt and mobility by one Pelgrom σ, and each rppd by its σ, one at a time in a nominal ``quad`` run with
the extracted divider. The shift is that of out's mean rising edge relative to the other converter's Q
edge. Terms under 0.03 ps are left out, and the sum holds every term.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device and term
     - Size
     - σ
     - Shift of out (ps)
   * - Driver PMOS, L
     - 16/0.16 µm
     - 2 nm
     - 0.509
   * - Driver PMOS, Vt
     - 16/0.16 µm
     - 1.4 mV
     - 0.144
   * - Second stage pair (each), L
     - 12/0.13 µm
     - 2 nm
     - 0.124, 0.035
   * - Second stage pair (each), Vt
     - 12/0.13 µm
     - 3.1 mV
     - 0.074, 0.032
   * - Bias reference NMOS, Vt
     - 2/0.5 µm
     - 3.9 mV
     - 0.105 (same on outb)
   * - Driver NMOS, Vt
     - 8/0.13 µm
     - 3.8 mV
     - 0.064
   * - Feedback rppd
     - 1 × 8 µm
     - 1.1 %
     - 0.058
   * - Preamplifier pair (each), L
     - 10/0.25 µm
     - 2 nm
     - 0.051, 0.028
   * - Preamplifier loads (each)
     - 2 × 4 µm
     - 0.8 %
     - 0.050, 0.036
   * - Feedback switch NMOS, Vt
     - 1/0.13 µm
     - 10.8 mV
     - 0.050
   * - Root sum of squares
     -
     -
     - 0.583
