=========================================================================
Pair gain at 85 C and 1.08 V, attempt 3: 120 um pair and cascoded LO tails
=========================================================================

1. Change
=========

The RF pair of each core went from 160 um (32 fingers) to 120 um (24 fingers), and
Rd from 1 kOhm to 800 Ohm (rsil l=57.6 um), which cuts the gate capacitance that two
cores put on the shared 100 Ohm source by a quarter while the bleed carries about three
quarters of the RF current. Cc went from 8 pF to 6 pF and Rb from 2 kOhm to 3 kOhm,
which keeps the gate pole of the loop near where it was. In the bias block the
follower sinks carry 300 uA (w=64u, ng=8, m=2 a side), the loop's reference resistor
gives a 0.4 V drop (rsil l=1210 um), the correction source and its resistor were
rescaled for the new current (400 Ohm, w=240u), and the replica became one 7.5 um
finger. The LO buffer took the cascoded tails of design notes 6.2, with 16 um output
pairs at 750 uA into 585 Ohm. The core was redrawn with 24 RF fingers, the new bleed
length and the new capacitor, and passed DRC and LVS (``make layout``).

2. Results
==========

Figures against the design before the change (head cfaa2aa). IIP3 is from the iip3
bench with the core and DAC extracted; the pair's figures from iq_band with the cores
and DACs extracted; the budget from the budget bench (LO held, schematic). The
crossing is ff with bcs passives at 85 C and 1.08 V. The runs were made by ``signoff
sim`` on the circuits of commit b02e769.

.. list-table::
   :header-rows: 1
   :widths: 46 20 20

   * - Figure
     - before
     - attempt 3
   * - IIP3 at tt, dBm (IM3 slope)
     - -8.20 (2.98)
     - -8.89 (2.96)
   * - IIP3 at ss_cold, dBm (IM3 slope)
     - -10.18 (2.96)
     - -10.23 (2.99)
   * - IIP3 at ff_hot, dBm (IM3 slope)
     - -7.57 (2.88)
     - -8.81 (2.77)
   * - pair's lower gain at the crossing, 2140 MHz, dB
     - 8.76
     - 10.08
   * - band2140 at the crossing (one mixer), dB
     - 10.38
     - 11.03
   * - budget with 2/pi at tt, ss_cold, ff_hot and the crossing, dB
     - 14.09, 15.06, 13.22, 12.08
     - 14.61, 15.47, 13.74, 12.57
   * - phase margin at tt, ss_cold, ff_hot, degrees
     - 67.1, 64.8, 69.5
     - 64.5, 62.0, 67.3
   * - loop start-up after a 1 us ramp at tt, ss_cold, ff_hot, ns
     - 317, 367, 314
     - 358, 418, 285
   * - power at tt, ss_cold, ff_hot, mW
     - 4.74 at tt
     - 5.88, 4.36, 7.66
   * - follower sink margin at ss_cold, mV
     - not rerun
     - 74

3. Outcome
==========

The design is kept. The pair's lower gain is at least 10.08 dB at every crossing of
1.08 and 1.32 V with -20 and 85 C at each process's passives, in every band
(doc/pair_crossings.rst), and IIP3 at ss_cold moved by 0.05 dB. IIP3 still holds at
tt and ff_hot, by 0.11 and 0.19 dB. The margins are small: 0.08 dB on the pair's row
at the crossing, and an IM3 slope of 2.77 at ff_hot.
