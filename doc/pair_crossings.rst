======================================
slamixcal I/Q pair at the crossings
======================================

The pair's iq_band bench (both mixers and the LO buffer, both codes at mid-scale,
comparators down, RF at -40 dBm available, LO 45 MHz below the RF) was run by
``python3 benches/pair_crossings.py`` at commit b02e769, through ``signoff sim`` on
signoff/slamixcal_iq.toml with the cores and DACs simulated from their merged
extracted layouts and every other block from its schematic. Each process corner keeps
its own passives, and supply, temperature and band are set by the run. The runs took
337.6 CPU-minutes and 65.3 minutes of wall time. The record gates nothing, and the
script writes this file.

1. tt, typical passives
=======================

The table gives each path's gain and the lower of the two, held to 10 dB, at the tt
corner's process and passives.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 20

   * - Crossing
     - Band (MHz)
     - I gain (dB)
     - Q gain (dB)
     - Lower gain (dB)
   * - -20 C, 1.08 V
     - 960
     - 14.30
     - 14.30
     - 14.30
   * - -20 C, 1.08 V
     - 1900
     - 13.20
     - 13.20
     - 13.20
   * - -20 C, 1.08 V
     - 2140
     - 12.83
     - 12.82
     - 12.82
   * - -20 C, 1.32 V
     - 960
     - 15.75
     - 15.75
     - 15.75
   * - -20 C, 1.32 V
     - 1900
     - 14.63
     - 14.63
     - 14.63
   * - -20 C, 1.32 V
     - 2140
     - 14.25
     - 14.25
     - 14.25
   * - 85 C, 1.08 V
     - 960
     - 12.28
     - 12.27
     - 12.27
   * - 85 C, 1.08 V
     - 1900
     - 10.95
     - 10.95
     - 10.95
   * - 85 C, 1.08 V
     - 2140
     - 10.50
     - 10.48
     - 10.48
   * - 85 C, 1.32 V
     - 960
     - 13.88
     - 13.88
     - 13.88
   * - 85 C, 1.32 V
     - 1900
     - 12.56
     - 12.55
     - 12.55
   * - 85 C, 1.32 V
     - 2140
     - 12.10
     - 12.09
     - 12.09

2. ss, wcs passives
===================

The table gives each path's gain and the lower of the two, held to 10 dB, at the
ss_cold corner's process and passives.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 20

   * - Crossing
     - Band (MHz)
     - I gain (dB)
     - Q gain (dB)
     - Lower gain (dB)
   * - -20 C, 1.08 V
     - 960
     - 15.14
     - 15.14
     - 15.14
   * - -20 C, 1.08 V
     - 1900
     - 14.06
     - 14.06
     - 14.06
   * - -20 C, 1.08 V
     - 2140
     - 13.70
     - 13.70
     - 13.70
   * - -20 C, 1.32 V
     - 960
     - 16.66
     - 16.66
     - 16.66
   * - -20 C, 1.32 V
     - 1900
     - 15.58
     - 15.57
     - 15.57
   * - -20 C, 1.32 V
     - 2140
     - 15.21
     - 15.21
     - 15.21
   * - 85 C, 1.08 V
     - 960
     - 12.63
     - 12.63
     - 12.63
   * - 85 C, 1.08 V
     - 1900
     - 11.44
     - 11.44
     - 11.44
   * - 85 C, 1.08 V
     - 2140
     - 11.03
     - 11.02
     - 11.02
   * - 85 C, 1.32 V
     - 960
     - 14.64
     - 14.64
     - 14.64
   * - 85 C, 1.32 V
     - 1900
     - 13.38
     - 13.38
     - 13.38
   * - 85 C, 1.32 V
     - 2140
     - 12.96
     - 12.94
     - 12.94

3. ff, bcs passives
===================

The table gives each path's gain and the lower of the two, held to 10 dB, at the
ff_hot corner's process and passives.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 20

   * - Crossing
     - Band (MHz)
     - I gain (dB)
     - Q gain (dB)
     - Lower gain (dB)
   * - -20 C, 1.08 V
     - 960
     - 13.76
     - 13.76
     - 13.76
   * - -20 C, 1.08 V
     - 1900
     - 12.66
     - 12.66
     - 12.66
   * - -20 C, 1.08 V
     - 2140
     - 12.28
     - 12.28
     - 12.28
   * - -20 C, 1.32 V
     - 960
     - 15.16
     - 15.16
     - 15.16
   * - -20 C, 1.32 V
     - 1900
     - 14.01
     - 14.01
     - 14.01
   * - -20 C, 1.32 V
     - 2140
     - 13.62
     - 13.62
     - 13.62
   * - 85 C, 1.08 V
     - 960
     - 11.93
     - 11.91
     - 11.91
   * - 85 C, 1.08 V
     - 1900
     - 10.55
     - 10.56
     - 10.55
   * - 85 C, 1.08 V
     - 2140
     - 10.08
     - 10.09
     - 10.08
   * - 85 C, 1.32 V
     - 960
     - 13.37
     - 13.35
     - 13.35
   * - 85 C, 1.32 V
     - 1900
     - 11.97
     - 11.99
     - 11.97
   * - 85 C, 1.32 V
     - 2140
     - 11.50
     - 11.51
     - 11.50

4. Result
=========

Every crossing holds at least 10 dB in every band, the least being 10.08 dB at ff, bcs
passives, 85 C, 1.08 V, 2140 MHz.
