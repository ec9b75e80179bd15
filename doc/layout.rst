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

The cell is 48.1 by 31.8 µm. Every NMOS sits in one array of seven rows inside a ptap guard ring, one
row a pair. From the bottom the rows are the mirror diode, the Q clock pair, the Q hold pair, the Q
track pair, the I track pair, the I hold pair and the I clock pair, so the rows of the I and Q latches
mirror each other in order about the middle of the latch rows. Each row carries its tail track between its two drain tracks and
its two gate tracks above the fingers, all in Metal2. The tracks end on a channel of Metal3 buses left
of the ring, one bus a net, and each bus spans only the rows that use it.

The four rppd loads and their two dummies form one array left of the channel, level with the latch
rows. The two clock MIMs and the two rppd bias feeds sit below it. The load and clock wires cross the
channel in the bands between rows, where no row track lies.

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
       device share a PCell with the drain in the middle.
   * - Clock devices
     - Interdigitated in the same pattern, one row a latch, the I and Q rows at mirrored places.
   * - Loads
     - One array in the order dummy, i, q, qb, ib, dummy, so the I pair and the Q pair share a
       centroid. The dummies connect to vdd at both ends.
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
     - Metal3 bus
     - output
   * - ibias
     - Metal3 bus
     - input, 100 µA
   * - vdd, vss
     - Metal3 bus
     - supply

4 Verification
==============

``signoff run signoff/cml_div2.toml`` gives zero DRC errors in the kit's KLayout deck and an LVS match,
with the 14 dummy MOSFETs and two dummy loads dropped as shorted. The area figure is
``cml_div2.area_um2`` = 1529.6 µm². The fault ``tests/faults/layout_load_via.patch`` leaves out the Via2
on each load's lower pad and is caught by LVS. The whole run takes about 55 s on two cores.

The extracted wiring capacitance (``parasitics = "c"``) is given below per net, as the sum of every
capacitor that touches the net in ``signoff extract signoff/cml_div2.toml``.

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring (fF)
   * - i, ib, q, qb
     - 18.5, 19.5, 19.9, 19.5
   * - ck_p, ck_n
     - 18.0, 17.4
   * - xt_i, xh_i, xt_q, xh_q
     - 12.3, 14.8, 13.5, 15.3
   * - vdd, ibias
     - 5.9, 5.4

5 Highest input frequency
=========================

The row ``div2_fmax`` asks for division by two up to at least 8.8 GHz at every corner. Its bench
``div2_fmax`` drives the divider from 0.3 V a side through 200 Ω with the 2 fF tank stubs, feeds 100 µA
through the kit rppd and loads each output with a 3.5 µm MIM (18.9 fF, the converter's input at 4 GHz
at typical) and its 3 fF wire. A bisection of seven steps between 6 and 18 GHz gives the figure to
94 MHz. The table lists the figures of that bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted layout (GHz)
     - Schematic (GHz)
   * - typical
     - 10.13
     - 13.41
   * - slow
     - 7.97 (missed)
     - 10.59
   * - fast
     - 11.91
     - 15.56

The row is open at slow. Removing the output wiring from the extracted netlist at slow gives
10.03 GHz, and removing all wiring 10.41 GHz, so the output wiring sets the figure. By drawn length,
about 60 % of each output's wire is row track, a quarter load track and the rest bus. Bringing it
from about 19 fF to about 8 fF needs compact pair cells whose drains are strapped locally, in place
of full-length row tracks to a side channel.

6 The drawn divider in the loop configuration
==============================================

``signoff/patiq.toml`` names the layout of ``cml_div2`` with ``parasitics = "c"``, so every bench
there simulates the extracted divider. The table compares the bench ``div2`` at typical on the
schematic (``--schematic``) and on the layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted layout
   * - cin_ff
     - 27.77
     - 34.72
   * - delay_ps
     - 26.13
     - 35.07
   * - div_ma
     - 3.00
     - 2.89
   * - swing_v
     - 0.468
     - 0.401
   * - ratio_7g0, ratio_8g8, ratio_8g0
     - 1.9996, 1.9995, 1.9998
     - 1.9994, 1.9985, 1.9993
