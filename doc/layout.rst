=====================================
PATIQ divider layout, cml_div2
=====================================

``cml_div2`` is drawn in Magic on IHP SG13G2 by one script, ``layout/cml_div2.tcl``, which places the
kit's own ``sg13_lv_nmos``, ``rppd`` and ``cap_cmim`` generators and draws every wire itself. ``make
layout`` runs it and adds EXTBlock over the rppd bodies with KLayout, because Magic writes rppd without
that layer and LVS would then find no resistor. The signed-off view is ``build/gds/cml_div2.gds``.
Its configuration of kind analog is ``signoff/cml_div2.toml``.

.. image:: plots/layout_cml_div2.png
   :width: 600

1 Floorplan
===========

The cell is 47.1 by 36.1 µm. Every NMOS sits in one array of seven rows inside a ptap guard ring, one
row a pair, and the four rppd loads lie in the middle of that array. From the bottom the rows are the
mirror diode, the Q clock pair, the Q hold pair and the Q track pair, then the load array, then the I
track pair, the I hold pair and the I clock pair. The rows of the I and Q latches thus mirror each
other about the loads, and every row is centred on the load array.

Each output has one Metal4 strap, 0.3 µm wide, that rises from its load's lower pad. The strap spans
only its own three rows and the loads: i and ib run from the Q track row to the I hold row, q and qb
from the Q hold row to the I track row. The straps sit above the loads in the order i, q, qb, ib, so
the antiphase straps i and ib lie 8.6 µm apart and q and qb 2.9 µm apart.

Inside a row the output nets are kept off the tail. The tail track runs on Metal2 through the middle
of the fingers. The drains of a track pair are tapped 0.52 µm above and below it and carried on
Metal3, and the gates on a Metal2 track (A) and a Metal3 track (B) above the fingers. In a hold pair
each drain rises straight to the gate track of its own net, so that row has no drain tracks at all.
Each output track runs from its first to its last finger and ends on its strap.

The clocks, the tails, ibias and the supplies keep a channel of Metal3 buses left of the ring, one
bus a net, with a bus of another net between any two antiphase nets. The two clock MIMs and the two
rppd bias feeds sit left of that channel.

2 Matching
==========

The measures below are drawn for every matched group.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Measure
   * - Track and hold pairs
     - ABBA interdigitation of 2 µm fingers (ABBAABBAAB for 5 + 5, ABBAABBAABBAAB for 7 + 7). With
       odd finger counts the centroids lie 1/(2n) of a finger pitch apart. Two adjacent fingers of one
       device share a PCell with the drain in the middle. Contacts cover 40 % of each finger.
   * - Clock devices
     - Interdigitated in the same pattern, one row a latch, the I and Q rows at mirrored places.
   * - Loads
     - One array in the order dummy, i, q, qb, ib, dummy, so the I pair and the Q pair share a
       centroid. The dummies connect to vdd at both ends. The array lies inside the ring, 0.4 µm
       from the rows on either side.
   * - Clock MIMs and feeds
     - C1 and C2 side by side with their Metal5 tabs in the gap between them; R5 and R6 in one array.
   * - Dummies
     - A one-finger dummy at each end of every row, with source, drain and gate tied to the ring.
       LVS drops them as shorted devices.

3 Ports
=======

Every port is labelled on metal in the top cell, as the table gives.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Direction
   * - inp, inn
     - TopMetal1, on the MIM top plates
     - input, from the tank
   * - i, ib, q, qb
     - Metal4 strap, at its lower end
     - output
   * - ibias
     - Metal3 bus
     - input, 100 µA
   * - vdd, vss
     - Metal3 bus
     - supply

4 Sizes
=======

The latch current is 1.2 times that of the first cut at the same swing, because the output wiring of
the drawn cell alone left the slow corner below 8.8 GHz (section 6). The table lists the sizes that
changed, and every other size is that of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Device
     - First cut
     - Now
     - Reason
   * - M1, mirror diode
     - 1 µm
     - 0.65 µm
     - Raises the clock devices' mean current 1.22 times (div_ma 3.68 against 3.00 mA, bench
       ``div2``, typical, schematic). The clock swing sets much of that current, so the diode
       shrinks by more than the current rises.
   * - R1 to R4, loads
     - 2 by 2.9 µm
     - 2.4 by 2.9 µm
     - R falls 1.2 times, so the swing stays at latch current times R.

The divider's current at typical and slow is given in section 7. At fast it draws 4.69 mA (5.9 mW at
1.26 V, bench ``div2``, extracted, one ``signoff sim`` run of commit c17cb85), inside the divider's 6 mW.

5 Verification
==============

``signoff run signoff/cml_div2.toml`` gives zero DRC errors in the kit's KLayout deck and an LVS match,
with the 14 dummy MOSFETs and two dummy loads dropped as shorted. The area figure is
``cml_div2.area_um2`` = 1699.5 µm². The fault ``tests/faults/layout_load_via.patch`` leaves out the Via2
on each load's lower pad and is caught by LVS. The whole run takes about 55 s on two cores.

The extracted wiring capacitance (``parasitics = "c"``) is given below per net, as the sum of every
capacitor that touches the net in the netlist of that run. The output figures include about 1.3 fF
of coupling between the contact stripes inside the PCells and nearly 2 fF of the load's heads and pads.

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring (fF)
   * - i, ib, q, qb
     - 10.6, 12.0, 10.7, 11.2
   * - ck_p, ck_n
     - 17.2, 16.8
   * - xt_i, xh_i, xt_q, xh_q
     - 8.8, 10.2, 10.4, 10.9
   * - vdd, ibias
     - 6.6, 5.3

6 Highest input frequency
=========================

The row ``div2_fmax`` asks for division by two up to at least 8.8 GHz at every corner. Its bench
``div2_fmax`` drives the divider from 0.3 V a side through 200 Ω with the 2 fF tank stubs, feeds 100 µA
through the kit rppd and loads each output with a 3.5 µm MIM (18.9 fF, the converter's input at 4 GHz
at typical) and its 3 fF wire. A bisection of seven steps between 6 and 18 GHz gives the figure to
94 MHz. The table lists the figures of that bench with the sizes of section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted layout (GHz)
     - Schematic (GHz)
   * - typical
     - 12.38
     - 14.72
   * - slow
     - 9.56
     - 11.53
   * - fast
     - 14.44
     - 16.97

With the first-cut sizes the same layout reaches 8.72 GHz at slow (extracted), against 7.97 GHz for
the first drawing with its 19 to 20 fF on each output.

7 The drawn divider in the loop configuration
==============================================

``signoff/patiq.toml`` names the layout of ``cml_div2`` with ``parasitics = "c"``, so every bench
there simulates the extracted divider. Magic's netlist holds one MOSFET a finger and one a dummy (79
MOSFETs against the schematic's 13), and on the tank it doubled the device count of the oscillator
decks. The configuration therefore gives that netlist with its fingers grouped per device
(``extracted = "build/extracted/{cell}.lumped.spice"``, made by ``layout/lumped.py`` from the output
of ``signoff extract`` in ``make layout``). Each group is one instance with ``m`` equal to its finger
count, the fingers' own width and the group's mean diffusion areas, so the totals stay as extracted.
The dummies, whose terminals are all on vss, and the two shorted dummy loads are left out. Every
capacitor is kept. signoff compares that netlist with the schematic (the circuits match uniquely) before it
simulates it.

Fingers are not merged into one ``ng`` device, because the kit's model then takes the junction's gate
edge once for the device. In a one-device AC deck (three 2 µm fingers at 0.8 V) the merged device
showed 4.07 fF of drain capacitance against 4.90 fF for the three fingers. With ``m`` the tone deck
of band 5 at vctrl 0.525 V (typical) gives 7.980586 GHz and the same amplitude to 1e-10 V as Magic's
netlist, with 99 MOSFET instances in the deck against 165. In mismatch runs each group draws one length and
width, as a schematic device does, where Magic's netlist draws them per finger. The table compares the bench ``div2`` on the schematic
(``--schematic``) and on the layout, each one ``signoff sim`` run of commit c17cb85. At slow the bench's 250 MHz feedback output finds no edge, as it
does on the schematic, because the converters lack gain there, so the figures at slow are read from
the run's log.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, typical
     - Extracted, typical
     - Schematic, slow
     - Extracted, slow
   * - cin_ff
     - 27.86
     - 34.38
     - 27.37
     - 34.68
   * - delay_ps
     - 22.02
     - 25.83
     - 24.64
     - 31.69
   * - div_ma
     - 3.68
     - 3.64
     - 2.71
     - 2.67
   * - swing_v
     - 0.460
     - 0.428
     - 0.294
     - 0.230
   * - ratio_7g0, ratio_8g8, ratio_8g0
     - 1.9996, 1.9996, 1.9998
     - 1.9994, 1.9992, 1.9996
     - 1.9991, 1.9986, 1.9993
     - 1.9985, 1.9972, 1.9987

8 Oscillator range with the drawn divider
=========================================

The divider's clock MIMs load the tank, so the range rows are checked with the extracted divider
(bench ``vco``, slow, ``signoff/patiq.toml``, with the schematics of vco, peak_det, bandgap and bias).
The table lists the figures of that run against their rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Row
   * - f_low_ghz
     - 6.982
     - at most 7.68 (``range_low``)
   * - f_high_ghz
     - 8.144
     - at least 8.0 (``range_high``)
   * - overlap_min_steps
     - 0.691
     - at least 0.25 (``band_overlap``)
   * - coverage_min_steps
     - 1.718
     - at least 1.6 (``band_coverage``)
   * - vctrl_drift_mv
     - 66.22
     - at most 80 (``vctrl_drift``)
