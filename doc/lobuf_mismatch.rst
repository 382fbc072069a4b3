========================================
slamixcal LO buffer over mismatch seeds
========================================

1. Run
======

The LO buffer was run at commit 415c672 at the typical corner (tt, 1.2 V, 27 C) with the
kit's mismatch sections, seeds 1 to 5, by ``make lobuf-mismatch``, which runs

.. code-block:: sh

   signoff sim signoff/slamixcal_iq.toml lobuf --corner tt --samples 5 -j 2

The buffer is the schematic, and the two mixer cores that load its LO pins are the merged
extracted netlists, each with its own draw. The lobuf bench drives the LO at 915, 1855 and
2095 MHz, and its figures are those of the sign-off rows: the quadrature error and
imbalance at the mixers' LO pins, each the worst of the three frequencies. Its target is
a quadrature error under 2 degrees and an imbalance under 0.3 dB for every seed.

Since commit 1f17abf the sign-off holds the same five seeds at tt as two rows of
signoff/slamixcal_iq.toml, lobuf_quad_mismatch and lobuf_imbalance_mismatch, with those
targets as limits, so every CI run repeats this run and prints its worst seed. This record
keeps the table seed by seed, which the sign-off's output does not print.

2. Results
==========

Every seed meets the target. The largest quadrature error is -1.29 degrees (seed 4 at
2095 MHz) and the largest imbalance 0.150 dB (seed 3 at 2095 MHz). The table below gives
each seed's quadrature error (deg) and imbalance (dB) at each LO frequency, the lowest
LO swing at either mixer's pins (V p-p) and the buffer's power (mW).

====  =========  ==========  ==========  =============  ==============  ==============  =========  =====
Seed  Error 915  Error 1855  Error 2095  Imbalance 915  Imbalance 1855  Imbalance 2095  Lowest LO  Power
====  =========  ==========  ==========  =============  ==============  ==============  =========  =====
1     -0.73      -0.60       -0.69       -0.134         -0.136          -0.080          0.794      3.35
2     -0.16      0.14        0.09        -0.016         -0.031          0.025           0.789      3.32
3     -0.34      -0.24       -0.33       0.053          0.081           0.150           0.780      3.30
4     -1.12      -1.19       -1.29       0.006          -0.002          0.057           0.784      3.30
5     -0.06      0.23        0.18        -0.029         -0.038          0.017           0.781      3.29
====  =========  ==========  ==========  =============  ==============  ==============  =========  =====
