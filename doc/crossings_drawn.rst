=========================================
slamixcal crossing runs of the drawn core
=========================================

The locked corners pair the slow process with cold and wcs passives, and the fast
process with heat and bcs passives. The shortest bench of each block is also run once,
outside CI, at the crossings below, where process, passives (res, cap and hbt
together), temperature and supply are set apart. These runs are a record and gate
nothing.

This record holds the core's benches band2140 and band960 again, with the core and the
DAC simulated from their extracted layouts as signoff/slamixcal.toml simulates them.
The schematic record of every block is doc/crossings.rst.

1. Crossings
============

The six crossings are the corners of benches/crossings_drawn.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 16 12

   * - Crossing
     - Process
     - Passives
     - Temperature (C)
     - VDD (V)
   * - tt_hot_low
     - tt
     - typical
     - 85
     - 1.08
   * - ss_wcs_hot_low
     - ss
     - wcs
     - 85
     - 1.08
   * - ff_bcs_cold_high
     - ff
     - bcs
     - -20
     - 1.32
   * - ss_bcs_cold_low
     - ss
     - bcs
     - -20
     - 1.08
   * - ff_bcs_hot_low
     - ff
     - bcs
     - 85
     - 1.08
   * - ff_wcs_hot_low
     - ff
     - wcs
     - 85
     - 1.08

2. Benches
==========

The benches band2140 and band960 are run by ``signoff sim`` on
benches/crossings_drawn.toml, one crossing a run. Its bench entries are those of
signoff/slamixcal.toml and signoff/slamixcal_iq.toml, and signoff loads the crossing's
models for every block.

3. Judged figures
=================

Each figure below is held to the limit of the row whose figure it is, as
signoff/slamixcal.limits.toml, signoff/slamixcal.toml,
signoff/slamixcal_iq.limits.toml and signoff/slamixcal_iq.toml give it, or to the pass
criterion that the block bench prints. A figure that was not printed, was not a
number, or came from a run that failed is a failure. A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 8 8 12 14 8 8 8 8 8 8

   * - Block
     - Bench
     - Figure
     - Limit
     - tt_hot_low
     - ss_wcs_hot_low
     - ff_bcs_cold_high
     - ss_bcs_cold_low
     - ff_bcs_hot_low
     - ff_wcs_hot_low
   * - core
     - band2140
     - gain_db
     - at least 10 dB (gain_2140)
     - 11.36
     - 11.93
     - 14.17
     - 13.5
     - 11.03
     - 11.34
   * - core
     - band960
     - gain_db
     - at least 10 dB (gain_960)
     - 11.99
     - 12.59
     - 14.83
     - 14.12
     - 11.64
     - 12.04

4. Other figures
================

The benches print the figures below as well. No row applies to them. The drift of
out_cm is gated by gain.py and cal.py themselves, which withhold the gain and the
offsets while the loop still moves.

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 9 9 9 9 9 9

   * - Block
     - Bench
     - Figure
     - tt_hot_low
     - ss_wcs_hot_low
     - ff_bcs_cold_high
     - ss_bcs_cold_low
     - ff_bcs_hot_low
     - ff_wcs_hot_low
   * - core
     - band2140
     - out_cm_drift_mv
     - -0.4164
     - -0.8142
     - 0.0365
     - 0.0158
     - -0.1382
     - -0.8774
   * - core
     - band2140
     - lo_settle_ns
     - 183.8
     - 232.5
     - 208.6
     - 225.3
     - 158.5
     - 327.9
   * - core
     - band2140
     - if_amplitude_mv
     - 33.07
     - 35.31
     - 45.69
     - 42.3
     - 31.86
     - 33.02
   * - core
     - band960
     - out_cm_drift_mv
     - -0.4089
     - -0.8136
     - 0.0379
     - 0.0174
     - -0.1335
     - -0.8659
   * - core
     - band960
     - lo_settle_ns
     - 183.6
     - 231.7
     - 207.7
     - 225.1
     - 157.4
     - 327.9
   * - core
     - band960
     - if_amplitude_mv
     - 35.55
     - 38.11
     - 49.34
     - 45.46
     - 34.16
     - 35.75

5. Failures
===========

No judged figure failed, and none of the 12 runs failed.

6. Runs
=======

Every run simulates the core and the DAC from the netlists that
layout/merge_fingers.py builds from their layouts in build/layout, with the parallel
fingers of each device merged, as benches/crossings_drawn.toml gives them, and the
other blocks from their schematics. The whole set was run on 2026-12-26 22:23 UTC at
commit 56845c7, with uncommitted changes in benches/crossing_corners.toml,
benches/pair_crossings.py, by the command below. It ran at most 2 simulations at a
time, one thread each, and took 11.2 minutes.

::

    python3 benches/crossings.py --drawn --jobs 2 --work build/crossings_drawn

No file of circuits, rtl, benches, mixer_measure, build/rtl or build/layout changed
while the runs were made.

Each run is listed below with the command that made it, its start (UTC) and its CPU
time in seconds. The netlist column holds the first 12 hex digits of the SHA-256 of
the netlist simulated: cells.spice in the signoff sim run folder, or the hand-run deck
with the circuit files read in. The two seeds of cal share one signoff sim run, whose
CPU time is split evenly between them, and a signoff sim run counts its own reading of
the configuration and the models.

.. list-table::
   :header-rows: 1
   :widths: 8 10 4 10 34 9 6 19

   * - Bench
     - Crossing
     - Seed
     - Started
     - Command
     - Netlist
     - CPU (s)
     - Result
   * - band2140
     - tt_hot_low
     - none
     - 2026-12-26 22:23:03
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner tt_hot_low -j 1 --out build/crossings_drawn/tt_hot_low/band2140``
     - 222d2513e7cc
     - 144.6
     - ran
   * - band2140
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:23:03
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ss_wcs_hot_low -j 1 --out build/crossings_drawn/ss_wcs_hot_low/band2140``
     - 222d2513e7cc
     - 136.0
     - ran
   * - band2140
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:25:19
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_bcs_cold_high -j 1 --out build/crossings_drawn/ff_bcs_cold_high/band2140``
     - 222d2513e7cc
     - 148.8
     - ran
   * - band2140
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:25:28
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ss_bcs_cold_low -j 1 --out build/crossings_drawn/ss_bcs_cold_low/band2140``
     - 222d2513e7cc
     - 105.6
     - ran
   * - band2140
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:27:13
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_bcs_hot_low -j 1 --out build/crossings_drawn/ff_bcs_hot_low/band2140``
     - 222d2513e7cc
     - 129.0
     - ran
   * - band2140
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:27:48
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_wcs_hot_low -j 1 --out build/crossings_drawn/ff_wcs_hot_low/band2140``
     - 222d2513e7cc
     - 145.3
     - ran
   * - band960
     - tt_hot_low
     - none
     - 2026-12-26 22:29:23
     - ``signoff sim benches/crossings_drawn.toml band960 --corner tt_hot_low -j 1 --out build/crossings_drawn/tt_hot_low/band960``
     - dd02221d0385
     - 73.5
     - ran
   * - band960
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:30:15
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ss_wcs_hot_low -j 1 --out build/crossings_drawn/ss_wcs_hot_low/band960``
     - dd02221d0385
     - 82.0
     - ran
   * - band960
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:30:37
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_bcs_cold_high -j 1 --out build/crossings_drawn/ff_bcs_cold_high/band960``
     - dd02221d0385
     - 80.7
     - ran
   * - band960
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:31:36
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ss_bcs_cold_low -j 1 --out build/crossings_drawn/ss_bcs_cold_low/band960``
     - dd02221d0385
     - 79.0
     - ran
   * - band960
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:31:57
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_bcs_hot_low -j 1 --out build/crossings_drawn/ff_bcs_hot_low/band960``
     - dd02221d0385
     - 82.6
     - ran
   * - band960
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:32:55
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_wcs_hot_low -j 1 --out build/crossings_drawn/ff_wcs_hot_low/band960``
     - dd02221d0385
     - 81.6
     - ran

The CPU time of each bench over all crossings is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - CPU-minutes
   * - band2140
     - 13.5
   * - band960
     - 8.0
   * - all
     - 21.5
