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
signoff/slamixcal.toml, and signoff loads the crossing's models for every block.

3. Judged figures
=================

Each figure below is held to the limit of the row whose figure it is, as
signoff/slamixcal.limits.toml and signoff/slamixcal.toml give it, or to the pass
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
     - 10.73
     - 11.42
     - 13.42
     - 12.86
     - 10.38
     - 10.82
   * - core
     - band960
     - gain_db
     - at least 10 dB (gain_960)
     - 11.71
     - 12.44
     - 14.46
     - 13.86
     - 11.32
     - 11.86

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
     - -0.5989
     - -0.6421
     - 0.0088
     - -0.1085
     - -0.3083
     - -1.265
   * - core
     - band2140
     - lo_settle_ns
     - 219.6
     - 263
     - 230.1
     - 225.3
     - 191.9
     - 349.9
   * - core
     - band2140
     - if_amplitude_mv
     - 30.76
     - 33.29
     - 41.91
     - 39.29
     - 29.53
     - 31.07
   * - core
     - band960
     - out_cm_drift_mv
     - -0.5963
     - -0.6542
     - 0.0131
     - -0.0994
     - -0.3022
     - -1.246
   * - core
     - band960
     - lo_settle_ns
     - 217.5
     - 260.1
     - 228.4
     - 226.2
     - 190.2
     - 349.7
   * - core
     - band960
     - if_amplitude_mv
     - 34.43
     - 37.45
     - 47.28
     - 44.1
     - 32.93
     - 35.03

5. Failures
===========

No judged figure failed, and none of the 12 runs failed.

6. Runs
=======

Every run simulates the core and the DAC from the netlists that
layout/merge_fingers.py builds from their layouts in build/layout, with the parallel
fingers of each device merged, as benches/crossings_drawn.toml gives them, and the
other blocks from their schematics. The whole set was run on 2026-12-26 01:01 UTC at
commit 69a2289, by the command below. It ran at most 3 simulations at a time, one
thread each, and took 9.7 minutes.

::

    python3 benches/crossings.py --drawn --jobs 3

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
     - 2026-12-26 01:01:35
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner tt_hot_low -j 1 --out build/crossings_drawn/tt_hot_low/band2140``
     - 518d957b66f3
     - 178.5
     - ran
   * - band2140
     - ss_wcs_hot_low
     - none
     - 2026-12-26 01:01:35
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ss_wcs_hot_low -j 1 --out build/crossings_drawn/ss_wcs_hot_low/band2140``
     - 518d957b66f3
     - 167.3
     - ran
   * - band2140
     - ff_bcs_cold_high
     - none
     - 2026-12-26 01:01:35
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_bcs_cold_high -j 1 --out build/crossings_drawn/ff_bcs_cold_high/band2140``
     - 518d957b66f3
     - 167.3
     - ran
   * - band2140
     - ss_bcs_cold_low
     - none
     - 2026-12-26 01:04:23
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ss_bcs_cold_low -j 1 --out build/crossings_drawn/ss_bcs_cold_low/band2140``
     - 518d957b66f3
     - 125.6
     - ran
   * - band2140
     - ff_bcs_hot_low
     - none
     - 2026-12-26 01:04:23
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_bcs_hot_low -j 1 --out build/crossings_drawn/ff_bcs_hot_low/band2140``
     - 518d957b66f3
     - 171.1
     - ran
   * - band2140
     - ff_wcs_hot_low
     - none
     - 2026-12-26 01:04:34
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_wcs_hot_low -j 1 --out build/crossings_drawn/ff_wcs_hot_low/band2140``
     - 518d957b66f3
     - 195.7
     - ran
   * - band960
     - tt_hot_low
     - none
     - 2026-12-26 01:06:29
     - ``signoff sim benches/crossings_drawn.toml band960 --corner tt_hot_low -j 1 --out build/crossings_drawn/tt_hot_low/band960``
     - ad0f95817047
     - 98.3
     - ran
   * - band960
     - ss_wcs_hot_low
     - none
     - 2026-12-26 01:07:15
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ss_wcs_hot_low -j 1 --out build/crossings_drawn/ss_wcs_hot_low/band960``
     - ad0f95817047
     - 105.6
     - ran
   * - band960
     - ff_bcs_cold_high
     - none
     - 2026-12-26 01:07:54
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_bcs_cold_high -j 1 --out build/crossings_drawn/ff_bcs_cold_high/band960``
     - ad0f95817047
     - 95.7
     - ran
   * - band960
     - ss_bcs_cold_low
     - none
     - 2026-12-26 01:08:13
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ss_bcs_cold_low -j 1 --out build/crossings_drawn/ss_bcs_cold_low/band960``
     - ad0f95817047
     - 96.3
     - ran
   * - band960
     - ff_bcs_hot_low
     - none
     - 2026-12-26 01:09:12
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_bcs_hot_low -j 1 --out build/crossings_drawn/ff_bcs_hot_low/band960``
     - ad0f95817047
     - 103.4
     - ran
   * - band960
     - ff_wcs_hot_low
     - none
     - 2026-12-26 01:09:40
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_wcs_hot_low -j 1 --out build/crossings_drawn/ff_wcs_hot_low/band960``
     - ad0f95817047
     - 92.0
     - ran

The CPU time of each bench over all crossings is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - CPU-minutes
   * - band2140
     - 16.8
   * - band960
     - 9.9
   * - all
     - 26.6
