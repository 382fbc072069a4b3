=============================================================
Pair gain at 85 C and 1.08 V, attempt 2: neutralised RF pair
=============================================================

1. Change
=========

The RF pair kept its 160 um, Rd its 1 kOhm and Cc and Rb their 8 pF and 2 kOhm.
Cross-coupled cap_cmim capacitors of 120 fF (grf_p to v1n, grf_n to v1p) were added to
take the Miller part out of the pair's input capacitance. The follower sinks and the
loop's reference drop were changed as in attempt 1. The core was drawn with both
capacitors beside its tie ring, and passed DRC and LVS.

2. Results
==========

The table gives the figures of this attempt against the design before it (head
cfaa2aa), from ``signoff sim`` on scratch configurations during the work on this
record, schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 46 20 20

   * - Figure
     - before
     - attempt 2
   * - IIP3 at ss_cold, dBm (IM3 slope)
     - -10.20 (3.01)
     - -10.63 (2.92)
   * - IIP3 at tt and ff_hot, dBm
     - -8.26, not rerun
     - -8.75, -7.74
   * - band2140 at tt, ss_cold, ff_hot, dB
     - not rerun
     - 13.87, 14.95, 12.83
   * - band2140 at the crossing, dB
     - 11.05
     - 11.49
   * - pair's lower gain at the crossing, dB
     - 9.99
     - 10.79
   * - same, core and DAC extracted, dB
     - 8.76
     - 9.46
   * - band2140 at the crossing, core and DAC extracted, dB
     - 10.38
     - 10.72
   * - phase margin at tt, ss_cold, ff_hot, degrees
     - 67.1, 64.8, 69.5
     - 69.2, 67.4, 71.1
   * - power at tt, mW
     - 4.74 (extracted)
     - 5.39

The budget bench gave 15.14, 16.20, 14.19 and 12.99 dB at tt, ss_cold, ff_hot and
the crossing (14.09, 15.06, 13.22 and 12.08 dB before), with the gate divider at 1900
MHz up from 0.90 to 0.97.

3. Outcome
==========

The attempt is rejected. An AC run of one core's RF port with the source removed (LO
held, schematic) shows a negative differential input conductance from about 1.7 GHz
up, down to -1.29 mS at ss_cold and -1.02 mS at tt, and at 200 fF it turns negative
from 0.9 GHz. A capacitor larger than Cgd returns the drain's signal to the opposite
gate in phase, so the port gains from a regeneration that depends on the source
impedance, and a receiver's front end that drives the pins from more than a few
hundred ohms would see gain peaking or worse. With 30 and 45 fF on the 120 um pair of
attempt 3 the port stays passive at tt, ss_cold and ff_hot, but 60 fF turns negative
at -20 C and 1.32 V, and the few tenths of a decibel that such a small capacitor buys
do not justify a port that sits that close to the edge. The extracted pair also
fell well short of the 10 dB row (9.46 dB).
