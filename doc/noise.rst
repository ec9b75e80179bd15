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

The deck is the tone deck of ``patiq_bench.blocks``: the VCO on its coil, loaded by the CML divider (8 fF on each output)
and the peak detector. The band, tail code and vctrl are those that the cold start leaves for 8.0 GHz
(``calibrated_point`` in ``patiq_bench.blocks``): the amplitude trim at band 8 with amp at its reset
value of 8, the band search at vmid, the second trim at the band found, then bisection and secant steps
to 8.0 GHz (``operating_point``), which also give Kvco across ±50 mV.

1.2 Impulse sensitivity
~~~~~~~~~~~~~~~~~~~~~~~

One transient carries 32 differential charge kicks from outn into outp, each a 2 ps triangle of 1 % of
C_eff·A0, spaced 16 and 1/32 cycles apart so that they fall at phases spread over the cycle.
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
whose ISF is odd. In the present cell the varactors' control node sits behind a local RC, so its
voltage noise enters through Kvco in the varactor group.

1.4 Checks
~~~~~~~~~~

An LC tank should give an rms ISF near 1/√2 and a mean near zero. The bench prints both
(``gamma_rms``, ``gamma_dc``) and the share of Γ_rms that the Fourier fit leaves between the kicks
(``kick_scatter_pct``). The tail's mean term is checked by frequency pushing. Two more tones with a DC
current of ±100 µA into the tail node give df/dI, which the ISF gives as the mean of Γ times the tail
transfer, over 2π (``pushing_tone_mhz_per_ma`` against ``pushing_isf_mhz_per_ma``). Near the null of
the AM-to-PM conversion the pushing is small and sensitive to what the quasi-static bias points leave
out, such as the tail node's capacitance. The bench therefore also prints the total and the tail margin
with the tail's 1/f³ part rescaled to the pushing of the tones (``pn_1mhz_pushed_dbc``,
``tail_margin_pushed_db``). The row's figures stay those of the ISF.

1.5 Figures
~~~~~~~~~~~

The phase noise at 1 MHz and the tail's share below the total are the datasheet's rows ``phase_noise``
(section 6.1) and ``tail_upconversion`` (section 6.2) (bench ``vco_pn``, estimate, schematic with the
divider extracted). The specification's limit applies at the slow corner, and the stretch row wants the tail's
share at least 6 dB below the total. The bench prints every group's term at 1 MHz, the six largest
devices, the 1/f³ corner and the spectrum from 10 kHz to 100 MHz, which are read from the run and not
restated here.

1.6 Agreement with the amplitude budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget of the bench ``technique`` works at mid band and vmid from eq. 1 and eq. 6 of "Design Issues
of LC Tuned Oscillators for Integrated Transceivers" (sections II and V). Its tank term counts the
tank's loss and the pair through F = 1, and its tail term counts only the varactors' AM-to-PM
conversion at mid band. The bench ``vco_pn`` prints both, taken at the calibrated tail code (log-linear
between the budget's odd codes), against the ISF's terms at the lock point (``tank_vs_budget_db``,
``tail_vs_budget_db``), so a budget that reads the tail too low shows there.

2 Reference spur (bench ``pump``)
---------------------------------

2.1 Deck
~~~~~~~~

The bandgap and bias block set Icp. The trim code is ``operating.icp_code`` of the calibrated tail code,
as in the loop bench. The reference comes from a source with 30 ps edges
behind 100 Ω, and fb from a ``tspc_div2`` stage clocked at 500 MHz by a like source, so fb reaches the
PFD with the edge of a real divider stage. The PFD, pump and filter are on transistors, with a 0 V meter
in the pump's output, and the oscillator cell loads vctrl with its varactors while held off (en low, its
coil to vdd). Every instance is wired by port name, so cells that gain ports keep the deck's meaning.
The band, tail code and vctrl that put the oscillator at 8.0 GHz come from the tank deck as the cold
start leaves them (``calibrated_point``), and Kvco from two more tones at the lock vctrl ±20 mV.

2.2 Static offset and ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two runs of 32 reference cycles hold fb about 5 and 45 ps ahead of ref. Their net pump charge a cycle,
taken over the last 8 whole cycles, gives by a straight line the offset at which the charge balances,
which is where the loop settles. Where a run at that offset still carries more than 0.5 fC a cycle, one
secant step through the nearest probe gives the next run. The run at the balance gives the ripple at the
varactors' control node (behind the local RC in the present cell) at the reference and its first four harmonics,
fitted over the last 8 whole cycles together with a straight line for the filter's slow drift. Each tone
of peak A_k at f_k gives a first FM sideband of 20·log10(Kvco·A_k/(2·f_k)) at the 8 GHz oscillator, and
6 dB less at the 4 GHz outputs. ``spur_dbc`` is the largest sideband at 8 GHz, which is the row's figure.

2.3 Figures
~~~~~~~~~~~

The spur at each corner is the datasheet's row ``spur`` (section 6.1, bench ``pump``, schematic with
the divider extracted). The
bench prints the tones at the reference and its harmonics, the sidebands at 8 and 4 GHz, the static
offset and the lock vctrl and Kvco, which are read from the run and not restated here.
