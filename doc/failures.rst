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
     - The tail term takes the largest |K_am/pm| within one code on either side.
   * - The technique bench hung ngspice at the fast corner, code 3.
     - The probe sources in series with the pair together with an initial condition across the coil.
     - A 200 fC current kick across the tank replaces the initial condition there.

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
     - Open. A buffered, sharpened fb into the PFD and a pump check with the real divider's edges are the
       next steps.
   * - Enabling the pump just after the first reference edge moved vctrl by 80 mV.
     - fb edges before the first reference edge had left dn set.
     - The pump runs from time zero and the first reference edge is placed 100 ps after fb's first edge,
       found from the same deck with the reference held low.
