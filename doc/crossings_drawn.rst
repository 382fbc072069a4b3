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
     - 10.74
     - 11.42
     - 13.4
     - 12.84
     - 10.38
     - 10.82
   * - core
     - band960
     - gain_db
     - at least 10 dB (gain_960)
     - 11.7
     - 12.43
     - 14.45
     - 13.85
     - 11.31
     - 11.8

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
     - -0.6035
     - -0.6228
     - 0.0092
     - -0.1096
     - -0.3101
     - -1.245
   * - core
     - band2140
     - if_amplitude_mv
     - 30.78
     - 33.3
     - 41.82
     - 39.22
     - 29.54
     - 31.07
   * - core
     - band960
     - out_cm_drift_mv
     - -0.5954
     - -0.6242
     - 0.013
     - -0.0997
     - -0.303
     - -1.24
   * - core
     - band960
     - if_amplitude_mv
     - 34.4
     - 37.39
     - 47.2
     - 44.04
     - 32.9
     - 34.8

5. Failures
===========

No judged figure failed, and none of the 12 runs failed.

6. Runs
=======

Every run simulates the core and the DAC from the netlists that signoff extracts from
their layouts in build/layout, as benches/crossings_drawn.toml gives them, and the
other blocks from their schematics. The whole set was run on 2026-12-25 12:23 UTC at
commit 4f4e42e, by the command below. It ran at most 2 simulations at a time, one
thread each, and took 24.4 minutes.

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
     - 2026-12-25 12:23:09
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner tt_hot_low -j 1 --out build/crossings_drawn/tt_hot_low/band2140``
     - 6d94cb61262b
     - 268.1
     - ran
   * - band2140
     - ss_wcs_hot_low
     - none
     - 2026-12-25 12:23:09
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ss_wcs_hot_low -j 1 --out build/crossings_drawn/ss_wcs_hot_low/band2140``
     - 6d94cb61262b
     - 291.6
     - ran
   * - band2140
     - ff_bcs_cold_high
     - none
     - 2026-12-25 12:27:39
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_bcs_cold_high -j 1 --out build/crossings_drawn/ff_bcs_cold_high/band2140``
     - 6d94cb61262b
     - 255.0
     - ran
   * - band2140
     - ss_bcs_cold_low
     - none
     - 2026-12-25 12:28:01
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ss_bcs_cold_low -j 1 --out build/crossings_drawn/ss_bcs_cold_low/band2140``
     - 6d94cb61262b
     - 265.2
     - ran
   * - band2140
     - ff_bcs_hot_low
     - none
     - 2026-12-25 12:31:53
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_bcs_hot_low -j 1 --out build/crossings_drawn/ff_bcs_hot_low/band2140``
     - 6d94cb61262b
     - 275.0
     - ran
   * - band2140
     - ff_wcs_hot_low
     - none
     - 2026-12-25 12:32:26
     - ``signoff sim benches/crossings_drawn.toml band2140 --corner ff_wcs_hot_low -j 1 --out build/crossings_drawn/ff_wcs_hot_low/band2140``
     - 6d94cb61262b
     - 418.8
     - ran
   * - band960
     - tt_hot_low
     - none
     - 2026-12-25 12:36:28
     - ``signoff sim benches/crossings_drawn.toml band960 --corner tt_hot_low -j 1 --out build/crossings_drawn/tt_hot_low/band960``
     - 769850b127b7
     - 134.1
     - ran
   * - band960
     - ss_wcs_hot_low
     - none
     - 2026-12-25 12:38:42
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ss_wcs_hot_low -j 1 --out build/crossings_drawn/ss_wcs_hot_low/band960``
     - 769850b127b7
     - 158.7
     - ran
   * - band960
     - ff_bcs_cold_high
     - none
     - 2026-12-25 12:39:24
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_bcs_cold_high -j 1 --out build/crossings_drawn/ff_bcs_cold_high/band960``
     - 769850b127b7
     - 151.4
     - ran
   * - band960
     - ss_bcs_cold_low
     - none
     - 2026-12-25 12:41:21
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ss_bcs_cold_low -j 1 --out build/crossings_drawn/ss_bcs_cold_low/band960``
     - 769850b127b7
     - 162.9
     - ran
   * - band960
     - ff_bcs_hot_low
     - none
     - 2026-12-25 12:41:56
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_bcs_hot_low -j 1 --out build/crossings_drawn/ff_bcs_hot_low/band960``
     - 769850b127b7
     - 158.7
     - ran
   * - band960
     - ff_wcs_hot_low
     - none
     - 2026-12-25 12:44:03
     - ``signoff sim benches/crossings_drawn.toml band960 --corner ff_wcs_hot_low -j 1 --out build/crossings_drawn/ff_wcs_hot_low/band960``
     - 769850b127b7
     - 206.7
     - ran

The CPU time of each bench over all crossings is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - CPU-minutes
   * - band2140
     - 29.6
   * - band960
     - 16.2
   * - all
     - 45.8
