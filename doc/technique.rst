.. ---------------------------------------------------------------------------
.. technique.rst: amplitude-optimal tank bias, method and figures
.. ---------------------------------------------------------------------------

Amplitude-optimal tank bias
===========================

The oscillator's tail code is chosen so that the tank's own phase noise and the tail noise
converted through the varactors are balanced. Tank noise falls as the amplitude rises, following
the single-sideband expression with the loaded Q ("Design Issues of LC Tuned Oscillators for
Integrated Transceivers", section II, eq. 1). The loaded Q includes the loading Q_T of the
cross-coupled pair (section IV of the same paper). Tail noise modulates the amplitude, and the
MOS varactors turn that modulation into phase noise through K_am/pm (section V). K_am/pm changes
with the amplitude, so an optimum exists. The bias current is set against phase noise as in "The
Design of 2.4-GHz CMOS LC-Tank Oscillators" (sections 4 and 5), where phase noise is simulated
against the bias current of each topology. The equations are in ``patiq.technique`` and are run by
the command bench ``technique``.

1 Method
--------

1.1 Operating point
~~~~~~~~~~~~~~~~~~~

Every extraction is made at mid band (band code 8), with vctrl at the pump's vmid of 0.575 V and
settle low. The deck is the tone deck of ``patiq_bench.blocks``: the coil with its centre tap at
vdd, the CML divider with 8 fF on each output, the peak detector, and the bandgap and bias block
supplying ibias and the divider's reference. The tail code is swept over the odd codes from 3 to 31. Each
code is one
transient of 8 ns with a time step of at most 1.25 ps (about 100 steps a cycle, trap
integration), started by a 200 fC current kick across the tank. The first 4 ns let the
amplitude settle and the last 4 ns are analysed. A code whose amplitude moves by more than 1 %
between the two halves of that window is left out, because it is still ringing down or
starting.

1.2 C_eff and K_am/pm
~~~~~~~~~~~~~~~~~~~~~

The frequency is taken from the rising zero crossings of the differential tank voltage, and
C_eff follows from ω0 = 1/√(L·C_eff) (section V, eq. 7). L is the coil's parallel-equivalent
inductance across its two ends, from an AC run of the coil model at the median tank frequency of
the sweep. The slope ∂C_eff/∂A0 at each code comes from a quadratic through the five codes
nearest in amplitude, and gives K_am/pm = Q·(∂C_eff/∂A0)·A0/C_eff (section V, eq. 6) with Q the
loaded Q of the same code. A0 is the peak of the fundamental of the differential tank voltage.
A single quadratic over the whole sweep left systematic residuals of 0.5 fF, so the fit is
local.

C_eff falls with the amplitude at low codes and rises at high codes, so K_am/pm passes through
zero inside the sweep. A code that lands on that null would show no tail noise at all, although
the amplitude trim ends within a code of its target. The tail term therefore uses the K_am/pm
of largest magnitude within half the spacing to each neighbouring code of the sweep (one code
either side), printed as ``kampm_bound``.

1.3 Q_T and the loaded Q
~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MOSFETs report no terminal currents in a transient. The bench therefore simulates a
copy of the VCO netlist in which a 0 V source is placed in the gate and the drain of each
cross-coupled device, and every other element is left unchanged. The pair's parasitic current
is the differential gate current, as the base current is in section IV. Its harmonics up to the
ninth are each projected on the carrier's phase, the in-phase current is rebuilt from them, and
R_IN is the carrier divided by that current over one cycle. Q_T = ⟨R_IN⟩/(ω0·L), which equals
the paper's ω0·⟨R_IN⟩·C at resonance.

The plain time average of R_IN used in section IV has no meaning for this pair. The in-phase
third harmonic of the gate current is larger than its in-phase fundamental, so the in-phase
current passes through zero inside the cycle and R_IN has a pole at every code and corner run.
⟨R_IN⟩ is therefore the average of R_IN weighted by the carrier's power (1/⟨R_IN⟩ is the mean of
v1²/R_IN over the mean of v1²). It draws the same power from the carrier as R_IN(t) does, and
it equals the time average wherever R_IN is constant. Note that this average reduces exactly to
the carrier amplitude over the in-phase fundamental of the gate current, because the higher
in-phase harmonics draw no power from a sinusoidal carrier. The harmonics up to the ninth
therefore change nothing in Q_T as computed, and a synthetic pair current with an in-phase third
harmonic gives the same 714.0 Ω both ways. The bench still attempts the time average and prints
"pole" in its table where it is undefined.

The rest of the tank (coil, varactors, bank, divider and detector) is measured by power balance.
In steady state the in-phase fundamental of the pair's whole current (drains and gates) supplies
every other loss, so it gives the parallel resistance of the rest and its Q, Q_tank. The loaded
Q is Q_tank and Q_T in parallel.

A gate conductance 1/⟨R_IN⟩ of either sign whose magnitude is below 3e-4 of the conductance of the
rest of the tank is taken as no loss, with Q_T infinite. A negative one beyond that share means that the
gates supply the tank, and it stops the budget.

The share is the resolution of the tank's loss at the bench's 1.25 ps step. The bench's transient decks
at typical and slow_cold (schematic, divider extracted) were run again with ngspice outside signoff at
steps of 0.625 ps and 0.3125 ps. At 1.25 ps the pair's in-phase current, which gives the rest's loss,
reads 1.9e-4 to 2.8e-4 of itself below the run at 0.3125 ps, and 2.0e-4 to 3.1e-4 below the value
extrapolated to zero step. The gates' own in-phase current moves by at most 2.6e-5 of the gate
current's fundamental over the three steps, so the sign of a small gate share is repeatable. Such a
share moves the loaded Q by less than the rest's loss is known, however, and so it is left out. The
bench prints the chosen code's share (its gate conductance over the rest's) as ``gate_share_ppm`` and
omits ``qt`` where Q_T is infinite.

The step runs at the codes nearest the threshold, and at the top code of typical for comparison, are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 18 36 24

   * - Corner
     - Code
     - Gate share at 1.25 ps
     - Gate in-phase current at 1.25, 0.625 and 0.3125 ps
     - Rest's loss at 1.25 ps against 0.3125 ps
   * - slow_cold
     - 7
     - 45 ppm
     - 0.112, 0.109, 0.105 µA
     - 2.2e-4 low
   * - slow_cold
     - 9
     - −99 ppm
     - −0.307, −0.312, −0.328 µA
     - 2.7e-4 low
   * - slow_cold
     - 11
     - 106 ppm
     - 0.386, 0.383, 0.369 µA
     - 2.7e-4 low
   * - typical
     - 7
     - 306 ppm
     - 0.843, 0.839, 0.831 µA
     - 2.6e-4 low
   * - typical
     - 31
     - 2272 ppm
     - 14.75, 14.77, 14.77 µA
     - 2.8e-4 low

1.4 Noise budget
~~~~~~~~~~~~~~~~

The tank term is eq. 1 of section II with C = C_eff, the loaded Q and F = 1. The noise factor F
of the pair is an assumption and is not extracted. The tail term follows section V through the
frequency shift. From eq. 6 and eq. 7 a relative amplitude change δA/A0 moves the frequency by
δω/ω0 = −(K_am/pm/2Q)·δA/A0. The tail current moves the amplitude by (∂A0/∂I)·δI, with ∂A0/∂I
from a quadratic through the five codes nearest in tail current, the same local fit as for C_eff. The single-sideband noise is
half of the phase spectrum that this frequency noise gives at the offset. With A0 = R·i1 it
reduces to the section's rule of K_am/pm² times the tank's shaping applied to the AM noise. The
tail current noise density is an ngspice ``.noise`` run of the VCO cell at its bias, with both
tank ports tied to vdd through a sense source, so the pair is balanced and the tail branch is at
its DC operating point. The density therefore includes the bench's bias resistor and the tail
mirror, and it is an estimate from device noise.

Both terms are evaluated at 1 MHz offset. The code with the least sum among those whose tank draws at
most the oscillator's 7 mW share of the power budget is chosen (a tie goes to the lower code). With
the tail-gate filter in place the tail term at the top codes is small, so the least sum alone lies at
or near the DAC's top at every corner (``quietest_code``). The power share bounds the
choice and leaves the codes above it as trim reserve, which the row ``tail_reach`` counts. Every
phase-noise figure below is an estimate.

2 Results
---------

The chosen code, its tail current and its differential amplitude at each corner are given in the
datasheet, section 7.3 (bench ``technique``, schematic netlists of vco, peak_det, cml_div2,
bandgap and bias). The logic does not load the chosen code. It trims the tail against the peak
detector at the amp register's code. vamp follows the detector's level at rest, so the reset value of
8 leaves a swing near the budget's at fast and typical and above it at slow, and centres the loop's
bandwidth at the codes that the trim reaches. The datasheet, section 7.3, gives the code, swing and phase noise that the trim
reaches beside the budget's choice. The bench prints a table of every code kept and the figures of the chosen one
(``ceff_ff``, ``kampm``, ``kampm_bound``, ``qt``, ``q_tank``, ``q_loaded``, ``pn_tank_dbc``,
``pn_tail_dbc``, ``pn_total_dbc``), which are read from the run and not restated here. Its noise
figures are estimates at 1 MHz offset from the tank frequency of band 8 at vmid, which is not the
8.0 GHz of the specification's phase-noise row.

The rows ``tail_reach`` and ``tail_reserve`` judge the amplitude at the DAC's top code against the
chosen one and the codes left above the choice. They are given in the datasheet, section 6.3.

In the typical run on the committed design Q_T is more than three orders of magnitude above the Q of
the rest of the tank, so the pair's gate loading is negligible and the rest of the tank sets the
loaded Q. The chosen code's gate share is 306 ppm at typical, just above the resolution, and 37 ppm at
fast, where Q_T is therefore infinite. At the crossing slow_cold the chosen code 9 has a share of
−99 ppm, inside the resolution (bench ``technique``, schematic, divider extracted). The rest of the
tank's Q lies below the coil's own, because the varactors and their bias resistors, the bank switches,
the divider and the peak detector load it. The budget's tail term counts
only the varactors' AM-to-PM conversion at mid band, and the specification's stretch row on tail
upconversion is judged by the oscillator's own phase-noise bench (the datasheet's row
``tail_upconversion``, section 6.2), not by the budget.
