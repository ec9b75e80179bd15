.. ---------------------------------------------------------------------------
.. noise.rst: oscillator phase noise and reference spur, method and figures
.. ---------------------------------------------------------------------------

Oscillator phase noise and reference spur
=========================================

The oscillator's phase noise is estimated from its impulse sensitivity function (ISF) and the noise of
its devices at the bias points of the cycle, following "A General Theory of Phase Noise in Electrical
Oscillators". The reference spur is estimated from the ripple that the PFD, pump and filter leave on
vctrl in lock, converted to FM sidebands with the oscillator gain measured at the lock point. ngspice
has no periodic noise analysis and its devices are silent in transient, so every figure below is an
estimate on the schematic, with junction areas and estimated wire loads. The equations are in
``patiq.phasenoise`` and ``patiq.spur``, and the command benches are ``vco_pn`` and ``pump``.

1 Phase noise (bench ``vco_pn``)
--------------------------------

1.1 Operating point
~~~~~~~~~~~~~~~~~~~

The deck is the tuning testbench: the VCO on its coil, loaded by the CML divider (8 fF on each output)
and the peak detector. The tail code is the one that the amplitude budget picks at the corner (bench
``technique``). The band and vctrl that put the oscillator at 8.0 GHz are found by the tuning bench's
bisection and secant steps, which also give Kvco across ±50 mV.

1.2 Impulse sensitivity
~~~~~~~~~~~~~~~~~~~~~~~

One transient carries 32 differential charge kicks from outn into outp, each a 2 ps triangle of 1 % of
C_eff·A0 (5 to 7 fC), spaced 16 and 1/32 cycles apart so that they fall at phases spread over the cycle.
The step is a 200th of the period, with trap integration. The rising zero crossings of v(outp) − v(outn)
are fitted as one offset for each stretch between kicks plus one cubic in the cycle count for the period
and its slow drift. The first 8 cycles after each kick are left out while the amplitude settles, so the
phase shift read is the settled one and includes the AM-to-PM conversion of the varactors. The shift per
unit charge at each kick phase is fitted by a Fourier series to the fifth harmonic. Phase zero is the
rising zero crossing of the differential voltage, so an ideal tank gives Γ = cos θ.

1.3 Noise sources
~~~~~~~~~~~~~~~~~

The last unkicked cycle is sampled at 32 phases. At each phase the tank ports are held at their
voltages by sources and ``.noise`` gives the short-circuit differential noise current of every device,
from 10 kHz to 100 MHz and at the carrier. AC test currents at 100 kHz give the signed transfer
into the tank of a current into the tail node and across each pair device. Devices are grouped by their
connections in the cell, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Low-frequency term
   * - pair
     - the cross-coupled devices
     - signed, from each device's own transfer
   * - tail
     - the tail DAC, its mirror and enable, the bias resistor
     - signed, from the tail node's transfer
   * - tank
     - the coil (4kT·Re Y at the carrier, from its own ac run), the MIM series resistance, the bank
     - bounded by the mean of abs(Γ)
   * - varactor
     - the varactors, and the local RC and Kvco times the control node's voltage noise when the cell
       has an internal control node
     - bounded by the mean of abs(Γ)
   * - loads
     - the divider's inputs and the peak detector
     - bounded by the mean of abs(Γ)

White noise is taken at the carrier, for every harmonic of it, and enters through the rms of the effective ISF (Γ times the
noise modulating function). The excess of the low-frequency density over it enters through the mean of
the effective ISF, which gives the 1/f³ region and its corner. Every figure is the single-sideband noise
in 1 Hz over the carrier, as eq. 2 of "The Design of 2.4-GHz CMOS LC-Tank Oscillators" (section 2)
defines it. The pair's excess largely cancels, because each device conducts on one half of a cycle
whose ISF is odd. In the present cell the varactors sit straight on the vctrl port, which the bench
holds with a source, so the control node adds no term.

1.4 Checks
~~~~~~~~~~

The kicks give Γ_rms between 0.70 and 0.72 and a mean below 0.003, as an LC tank should, and the Fourier
fit leaves 1.5 to 3.3 % of Γ_rms between the kicks. The tail's mean term is checked by frequency
pushing. Two more tones with a DC current of ±100 µA into the tail node give df/dI, which the ISF gives
as the mean of Γ times the tail transfer, over 2π. The two agree within 11 % at slow (3.73 against
3.34 MHz/mA) and within 8 % at fast (7.75 against 8.36 MHz/mA). At typical the tones give −1.38 MHz/mA,
and so do ±25 µA, where the ISF gives −4.47 MHz/mA. The amplitude there sits near the null of the
AM-to-PM conversion, so the small pushing is sensitive to what the quasi-static bias points leave out,
such as the tail node's capacitance. The bench therefore also prints the total and the tail margin
with the tail's 1/f³ part rescaled to the pushing of the tones (``pn_1mhz_pushed_dbc``,
``tail_margin_pushed_db``). The row's figures stay those of the ISF, and the two totals differ by 0.4 to
1.9 dB.

1.5 Figures
~~~~~~~~~~~

The figures from ``signoff sim signoff/patiq.toml vco_pn`` are given in the following table. The
specification's limit of −102 dBc/Hz at 1 MHz applies at the slow corner, and the stretch row wants the
tail's share 6 dB below the total.

.. list-table::
   :header-rows: 1

   * - Figure at 1 MHz (estimate, schematic)
     - typical
     - slow
     - fast
   * - Tail code, band, vctrl (V)
     - 15, 4, 0.512
     - 31, 1, 0.615
     - 11, 9, 0.688
   * - pn_1mhz_dbc (dBc/Hz)
     - −112.6
     - −111.5
     - −111.2
   * - tail_margin_db (dB)
     - 2.9
     - 1.7
     - 1.3
   * - pair (dBc/Hz)
     - −118.6
     - −118.8
     - −120.1
   * - tail (dBc/Hz)
     - −115.5
     - −113.2
     - −112.6
   * - tank loss (dBc/Hz)
     - −120.0
     - −121.3
     - −121.2
   * - varactor (dBc/Hz)
     - −125.9
     - −128.4
     - −127.3
   * - loads (dBc/Hz)
     - −131.4
     - −132.8
     - −132.6
   * - 1/f³ corner (kHz)
     - 233
     - 491
     - 825
   * - Pushing, ISF against tones (MHz/mA)
     - −4.47, −1.38
     - 3.73, 3.34
     - 7.75, 8.36
   * - pn_1mhz_pushed_dbc (dBc/Hz)
     - −114.4
     - −112.1
     - −110.8
   * - tail_margin_pushed_db (dB)
     - 6.0
     - 2.0
     - 1.2

The tail's share is almost all its 1/f³ part, and at the slow corner the largest single terms are the
enable switch in series with the tail's gate (−115.1 dBc/Hz) and the mirror's diode (−118.4 dBc/Hz),
whose low-frequency noise reaches every tail device through the gate. The tail-gate filter with its
corner below 100 kHz is aimed at exactly this noise.

1.6 Agreement with the amplitude budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget of the bench ``technique`` works at mid band and vmid from eq. 1 and eq. 6 of "Design Issues
of LC Tuned Oscillators for Integrated Transceivers" (sections II and V). Its tank term, which counts the
tank's loss and the pair through F = 1, agrees with the ISF's tank and pair together within 0.7 dB
(−116.2 against −115.9 dBc/Hz at typical, −116.9 against −116.3 at slow, −117.6 against −116.9 at
fast). Its tail term, which counts only the varactors' AM-to-PM conversion at mid band, lies 5.0 dB
below the ISF's tail share at typical, 20.3 dB below it at slow and 1.8 dB above it at fast. The pushing
check supports the ISF, so at the slow corner the budget's choice of code 31, the top of the tail DAC,
rests on a tail term that is too low.

2 Reference spur (bench ``pump``)
---------------------------------

2.1 Deck
~~~~~~~~

The bandgap and bias block set Icp (trim code 4). The reference comes from a source with 30 ps edges
behind 100 Ω, and fb from a ``tspc_div2`` stage clocked at 500 MHz by a like source, so fb reaches the
PFD with the edge of a real divider stage. The PFD, pump and filter are on transistors, with a 0 V meter
in the pump's output, and the oscillator cell loads vctrl with its varactors while held off (en low, its
coil to vdd). Every instance is wired by port name, so cells that gain ports keep the deck's meaning.
The band and vctrl that put the oscillator at 8.0 GHz come from the tank deck at the tail code of the
amplitude budget, and Kvco from two more tones at the lock vctrl ±20 mV.

2.2 Static offset and ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two runs of 32 reference cycles hold fb about 5 and 45 ps ahead of ref. Their net pump charge a cycle,
taken over the last 8 whole cycles, gives by a straight line the offset at which the charge balances,
which is where the loop settles. Where a run at that offset still carries more than 0.5 fC a cycle, one
secant step through the nearest probe gives the next run. The run at the balance gives the ripple at the
varactors' control node (vctrl in the present cell) at the reference and its first four harmonics,
fitted over the last 8 whole cycles together with a straight line for the filter's slow drift. Each tone
of peak A_k at f_k gives a first FM sideband of 20·log10(Kvco·A_k/(2·f_k)) at the 8 GHz oscillator, and
6 dB less at the 4 GHz outputs. ``spur_dbc`` is the largest sideband at 8 GHz, which is the row's figure.

2.3 Figures
~~~~~~~~~~~

The figures are given in the following table. The specification's limit is −42 dBc at every corner.

.. list-table::
   :header-rows: 1

   * - Figure (estimate, schematic)
     - typical
     - slow
     - fast
   * - Lock vctrl (V), Kvco (MHz/V)
     - 0.512, 380
     - 0.615, 306
     - 0.688, 411
   * - Static offset, fb behind ref (ps)
     - −22.8
     - −30.5
     - −20.2
   * - Ripple at 250 MHz (µV peak)
     - 699
     - 775
     - 327
   * - spur_dbc at 8 GHz (dBc)
     - −65.5
     - −66.5
     - −71.4
   * - At the 4 GHz outputs (dBc)
     - −71.5
     - −72.5
     - −77.5

The ripple is a short spike a cycle, about 16 mV peak to peak on C2, so its first five harmonics are
almost equal and the sideband at the reference is the largest. The static offsets follow those of the
first closed loop on transistors, where fb led ref by 28.0 ps (typical), 42.4 ps (slow) and 21.3 ps
(fast).
