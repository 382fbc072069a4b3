=====================================================
Pair gain at 85 C and 1.08 V, attempt 1: narrow pair
=====================================================

1. Change
=========

The RF pair of each core was cut from 160 um (32 fingers) to 100 um (20 fingers),
and Rd from 1 kOhm to 600 Ohm (rsil l=43.2 um), so that the pair keeps its gm at about
1.4 times the current. Cc went from 8 pF to 5 pF with the gate capacitance, and Rb
from 2 kOhm to 3.3 kOhm, which keeps the loop's gate pole near 6 MHz. The replica
became one 5 um finger (1/20), the follower sinks carry 300 uA at twice their width,
and the loop's reference drop was raised by 10% (16.9 kOhm rsil). The aim was to halve
the gate capacitance that two cores put on the shared 100 Ohm source.

2. Results
==========

The table gives the figures of this attempt against the design before it (head
cfaa2aa). Runs were made by ``signoff sim`` on scratch configurations during the work
on this record, at the corners of the pair's configuration; the crossing is ff with
bcs passives at 85 C and 1.08 V. Schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 46 20 20

   * - Figure
     - before
     - attempt 1
   * - IIP3 at ss_cold, dBm (IM3 slope)
     - -10.20 (3.01)
     - -10.70 (2.99)
   * - IIP3 at tt, dBm (IM3 slope)
     - -8.26 (2.97)
     - -9.40 (2.94), under the -9 dBm row
   * - band2140 at tt, ss_cold, ff_hot, dB
     - not rerun
     - 14.21, 15.21, 13.09
   * - band2140 at the crossing, dB
     - 11.05
     - 11.82 (Rb 4 kOhm)
   * - pair's lower gain at the crossing, dB
     - 9.99
     - 11.04
   * - pair's lower gain at the crossing, core and DAC extracted, dB
     - 8.76
     - 10.09
   * - phase margin at tt, ss_cold, ff_hot, degrees
     - 67.1, 64.8, 69.5
     - 65.8, 63.4, 68.7
   * - power at tt, mW
     - 4.74 (extracted)
     - 6.79

The budget terms (budget bench, LO held, schematic) are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - crossing
   * - RF current (mA), gm/ID
     - 1.76, 11.0
     - 1.55, 12.3
     - 1.98, 9.9
     - 1.64, 10.5
   * - share reaching the quad
     - 0.631
     - 0.644
     - 0.617
     - 0.636
   * - gate divider at 1900 MHz
     - 0.926
     - 0.930
     - 0.920
     - 0.924
   * - budget with 2/pi, dB (before)
     - 14.77 (14.09)
     - 15.55 (15.06)
     - 13.87 (13.22)
     - 12.66 (12.08)

3. Outcome
==========

The pair's row is met at the crossing, but IIP3 at tt falls to -9.40 dBm, under the
-9 dBm row that the design held, so the attempt fails. The sum of IIP3 and the budget
gain at tt fell from 5.83 to 5.36 dB. The narrow pair runs at a lower gm/ID and a
larger Rd conductance, both of which take signal current from a starved quad at the
two-tone peaks (design notes 2.7), so the output intercept falls as well as the input
intercept.
