======================================
slamixcal crossing runs
======================================

The locked corners pair the slow process with cold and wcs passives, and the fast
process with heat and bcs passives. The shortest bench of each block is also run once,
outside CI, at the crossings below, where process, passives (res, cap and hbt
together), temperature and supply are set apart. These runs are a record and gate
nothing.

1. Crossings
============

The six crossings are the corners of benches/crossings.toml.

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

The benches band2140, band960, startup, stability and cal are run by ``signoff sim``
on benches/crossings.toml, one crossing a run. Its bench entries are those of
signoff/slamixcal.toml, and signoff loads the crossing's models for every block.

The block benches ifbuf (follower), dac (DAC), comp (comparator), cosim_sar (SAR with
comparator) are hand-run decks with model lines of their own. Each is copied into the
run folder with the crossing's model sections, temperature and supply, and with its
project files read in, and is run by ngspice with the kit's start-up file. cosim_sar
holds no kit device, so only its supply and temperature follow the crossing.

The cal bench draws mismatch, and signoff sim takes no fewer than two samples, so it
ran with seeds 1 and 2 at each crossing.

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
     - 11.31
     - 11.98
     - 13.97
     - 13.39
     - 10.96
     - 11.51
   * - core
     - band960
     - gain_db
     - at least 10 dB (gain_960)
     - 11.87
     - 12.56
     - 14.63
     - 13.99
     - 11.51
     - 12.12
   * - bias
     - startup
     - settle_ns
     - at most 2000 ns (loop_startup)
     - 621
     - 825
     - 545
     - 709
     - 451
     - 593
   * - bias
     - startup
     - target_error_mv
     - within +-20 mV (loop_target)
     - -1.264
     - 0.061
     - 0.931
     - 2.432
     - -1.561
     - -2.604
   * - bias
     - stability
     - phase_margin_deg
     - at least 60 deg (loop_stability)
     - 70.07
     - 70.47
     - 66.72
     - 68.94
     - 70.45
     - 67.81
   * - comparator
     - comp
     - wrong_decisions
     - 0 (the bench's count of wrong decisions)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - code
     - equal to code_expected
     - 37
     - 37
     - 37
     - 37
     - 37
     - 37
   * - whole IP
     - cal
     - offset_mv (seed 1)
     - at most 5 mV (offset_trimmed)
     - 0.6976
     - 1.268
     - 0.9385
     - 0.6358
     - 0.7123
     - 1.167
   * - whole IP
     - cal
     - offset_pre_mv (seed 1)
     - at most 24 mV (offset_untrimmed, stretch)
     - 0.6946
     - 0.413
     - 1.671
     - 0.6355
     - 0.7108
     - 1.163
   * - whole IP
     - cal
     - done_ns (seed 1)
     - at most 600 ns (cal_time)
     - 487.7
     - 487.7
     - 487.7
     - 487.7
     - 487.7
     - 487.7
   * - whole IP
     - cal
     - offset_mv (seed 2)
     - at most 5 mV (offset_trimmed)
     - 1.104
     - 1.503
     - 0.4869
     - 1.03
     - 0.7589
     - 1.427
   * - whole IP
     - cal
     - offset_pre_mv (seed 2)
     - at most 24 mV (offset_untrimmed, stretch)
     - 5.328
     - 5.769
     - 3.565
     - 4.309
     - 4.921
     - 5.071
   * - whole IP
     - cal
     - done_ns (seed 2)
     - at most 600 ns (cal_time)
     - 487.7
     - 487.7
     - 487.7
     - 487.7
     - 487.7
     - 487.7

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
     - -0.547
     - -0.5482
     - 0.0012
     - -0.1074
     - -0.2845
     - -1.178
   * - core
     - band2140
     - if_amplitude_mv
     - 32.9
     - 35.54
     - 44.68
     - 41.81
     - 31.57
     - 33.63
   * - core
     - band960
     - out_cm_drift_mv
     - -0.5441
     - -0.5762
     - 0.0048
     - -0.0981
     - -0.2769
     - -1.162
   * - core
     - band960
     - if_amplitude_mv
     - 35.09
     - 37.98
     - 48.22
     - 44.8
     - 33.63
     - 36.11
   * - bias
     - startup
     - final_mean_v
     - 0.6423
     - 0.5854
     - 1.046
     - 0.8119
     - 0.7014
     - 0.5787
   * - bias
     - startup
     - final_drift_mv
     - 0
     - 0
     - -0
     - 0
     - -0
     - -0
   * - bias
     - stability
     - ugf_off
     - 1.646e+06
     - 1.446e+06
     - 2.647e+06
     - 2.249e+06
     - 1.866e+06
     - 1.571e+06
   * - bias
     - stability
     - phase_off
     - -108.2
     - -108.4
     - -112
     - -108.2
     - -107.7
     - -110.9
   * - bias
     - stability
     - margin_off
     - 71.75
     - 71.65
     - 68.01
     - 71.82
     - 72.32
     - 69.13
   * - bias
     - stability
     - ugf_held
     - 1.669e+06
     - 1.439e+06
     - 2.628e+06
     - 2.358e+06
     - 1.902e+06
     - 1.551e+06
   * - bias
     - stability
     - phase_held
     - -109.9
     - -109.5
     - -113.3
     - -111.1
     - -109.6
     - -112.2
   * - bias
     - stability
     - margin_held
     - 70.07
     - 70.47
     - 66.72
     - 68.94
     - 70.45
     - 67.81
   * - follower
     - ifbuf
     - if_level_mv
     - 430
     - 382
     - 622.3
     - 321.8
     - 473.8
     - 473.8
   * - follower
     - ifbuf
     - sink_vdsat_mv
     - 165.4
     - 164.6
     - 121.3
     - 120.3
     - 165.5
     - 165.5
   * - follower
     - ifbuf
     - sink_margin_mv
     - 204.6
     - 157.4
     - 440.9
     - 141.6
     - 248.3
     - 248.3
   * - follower
     - ifbuf
     - side_current_ma
     - 0.5388
     - 0.4855
     - 0.7434
     - 0.4186
     - 0.5875
     - 0.5875
   * - follower
     - ifbuf
     - af
     - 0.8066
     - 0.8099
     - 0.8408
     - 0.8246
     - 0.8078
     - 0.8078
   * - follower
     - ifbuf
     - cin_ff
     - 175.8
     - 169.9
     - 178.6
     - 170.5
     - 181.1
     - 181.1
   * - follower
     - ifbuf
     - tone_out_mv
     - 48.37
     - 48.58
     - 50.43
     - 49.46
     - 48.45
     - 48.45
   * - follower
     - ifbuf
     - im3_dbc
     - -82.96
     - -81.73
     - -90.61
     - -80.92
     - -84.17
     - -84.17
   * - follower
     - ifbuf
     - if_low_mv
     - 381.9
     - 333.7
     - 572
     - 272.7
     - 425.6
     - 425.6
   * - DAC
     - dac
     - ip_0_ua
     - 0.58
     - 0.572
     - 0.606
     - 0.566
     - 0.589
     - 0.589
   * - DAC
     - dac
     - in_0_ua
     - 36.56
     - 36.02
     - 38.2
     - 35.67
     - 37.09
     - 37.09
   * - DAC
     - dac
     - ip_1_ua
     - 1.161
     - 1.144
     - 1.213
     - 1.133
     - 1.177
     - 1.177
   * - DAC
     - dac
     - in_1_ua
     - 35.98
     - 35.45
     - 37.6
     - 35.11
     - 36.5
     - 36.5
   * - DAC
     - dac
     - ip_31_ua
     - 18.57
     - 18.3
     - 19.41
     - 18.12
     - 18.84
     - 18.84
   * - DAC
     - dac
     - in_31_ua
     - 18.57
     - 18.3
     - 19.41
     - 18.12
     - 18.84
     - 18.84
   * - DAC
     - dac
     - ip_32_ua
     - 19.15
     - 18.87
     - 20.01
     - 18.69
     - 19.43
     - 19.43
   * - DAC
     - dac
     - in_32_ua
     - 17.99
     - 17.73
     - 18.8
     - 17.55
     - 18.25
     - 18.25
   * - DAC
     - dac
     - ip_62_ua
     - 36.56
     - 36.02
     - 38.2
     - 35.67
     - 37.09
     - 37.09
   * - DAC
     - dac
     - in_62_ua
     - 0.58
     - 0.572
     - 0.606
     - 0.566
     - 0.589
     - 0.589
   * - DAC
     - dac
     - ip_63_ua
     - 37.14
     - 36.59
     - 38.81
     - 36.24
     - 37.68
     - 37.68
   * - DAC
     - dac
     - in_63_ua
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - DAC
     - dac
     - unit_ua
     - 0.5804
     - 0.5718
     - 0.6064
     - 0.5663
     - 0.5887
     - 0.5887
   * - DAC
     - dac
     - total_ua
     - 37.14
     - 36.59
     - 38.81
     - 36.24
     - 37.68
     - 37.68
   * - DAC
     - dac
     - dnl_max_lsb
     - 2.715e-05
     - 3.1e-05
     - 3.19e-05
     - 4.861e-05
     - 2.333e-05
     - 2.333e-05
   * - DAC
     - dac
     - vdd_static_pa
     - 2295
     - 235.5
     - 286.9
     - 0.4692
     - 1.607e+04
     - 1.607e+04
   * - comparator
     - comp
     - decisions
     - 48
     - 48
     - 48
     - 48
     - 48
     - 48
   * - comparator
     - comp
     - decide_ns
     - 1.808
     - 2.332
     - 1.048
     - 2.511
     - 1.453
     - 1.501
   * - comparator
     - comp
     - residual_mv
     - 0.03458
     - 0.07616
     - 0.01196
     - 0.009968
     - 0.01293
     - 0.08235
   * - comparator
     - comp
     - ripple_pin_mv
     - 10.01
     - 10.06
     - 9.952
     - 9.952
     - 9.961
     - 10.06
   * - comparator
     - comp
     - ripple_mv
     - 0.1474
     - 0.1054
     - 0.2192
     - 0.2198
     - 0.2117
     - 0.1049
   * - comparator
     - comp
     - q_disabled_mv
     - 0.001174
     - 0.0003428
     - 0.0002118
     - 0.0001348
     - 0.006643
     - 0.006643
   * - comparator
     - comp
     - idle_ua
     - 0.007505
     - 0.003826
     - 0.003886
     - 0.002731
     - 0.02871
     - 0.02812
   * - comparator
     - comp
     - active_ua
     - 6.157
     - 5.485
     - 9.917
     - 5.166
     - 6.954
     - 6.944
   * - SAR with comparator
     - cosim_sar
     - t_release
     - 1.031e-07
     - 1.031e-07
     - 1.031e-07
     - 1.031e-07
     - 1.031e-07
     - 1.031e-07
   * - SAR with comparator
     - cosim_sar
     - t_done
     - 5.752e-07
     - 5.752e-07
     - 5.752e-07
     - 5.752e-07
     - 5.752e-07
     - 5.752e-07
   * - SAR with comparator
     - cosim_sar
     - r0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - r1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - r2
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - r3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - r4
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - r5
     - 1.08
     - 1.08
     - 1.32
     - 1.08
     - 1.08
     - 1.08
   * - SAR with comparator
     - cosim_sar
     - b0
     - 1.08
     - 1.08
     - 1.32
     - 1.08
     - 1.08
     - 1.08
   * - SAR with comparator
     - cosim_sar
     - b1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - b2
     - 1.08
     - 1.08
     - 1.32
     - 1.08
     - 1.08
     - 1.08
   * - SAR with comparator
     - cosim_sar
     - b3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - b4
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SAR with comparator
     - cosim_sar
     - b5
     - 1.08
     - 1.08
     - 1.32
     - 1.08
     - 1.08
     - 1.08
   * - SAR with comparator
     - cosim_sar
     - done_ns
     - 472.1
     - 472.1
     - 472.1
     - 472.1
     - 472.1
     - 472.1
   * - SAR with comparator
     - cosim_sar
     - code_reset
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - SAR with comparator
     - cosim_sar
     - code_expected
     - 37
     - 37
     - 37
     - 37
     - 37
     - 37
   * - whole IP
     - cal
     - out_cm_drift_mv (seed 1)
     - -0.4035
     - 0.0708
     - -0.0349
     - -0.1984
     - -0.3256
     - -0.7468
   * - whole IP
     - cal
     - code (seed 1)
     - 32
     - 33
     - 31
     - 32
     - 32
     - 32
   * - whole IP
     - cal
     - out_cm_drift_mv (seed 2)
     - -0.4121
     - 0.0683
     - -0.0029
     - -0.1696
     - -0.3161
     - -0.679
   * - whole IP
     - cal
     - code (seed 2)
     - 37
     - 37
     - 35
     - 36
     - 37
     - 36

5. Failures
===========

No judged figure failed, and none of the 60 runs failed.

6. Runs
=======

Every run simulates the schematic netlists of circuits/, since benches/crossings.toml
gives no block a layout and the hand-run decks read the circuit files.
signoff/slamixcal.toml simulates slamixcal_core and slamixcal_dac from their extracted
layouts, so these figures leave out the parasitics of those blocks. The whole set was
run on 2026-12-25 10:29 UTC at commit 217d839, by the command below. It ran at most 2
simulations at a time, one thread each, and took 37.6 minutes.

::

    python3 benches/crossings.py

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
     - 2026-12-25 10:49:34
     - ``signoff sim benches/crossings.toml band2140 --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/band2140``
     - aab234a70109
     - 117.3
     - ran
   * - band2140
     - ss_wcs_hot_low
     - none
     - 2026-12-25 10:50:33
     - ``signoff sim benches/crossings.toml band2140 --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/band2140``
     - aab234a70109
     - 119.9
     - ran
   * - band2140
     - ff_bcs_cold_high
     - none
     - 2026-12-25 10:52:02
     - ``signoff sim benches/crossings.toml band2140 --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/band2140``
     - aab234a70109
     - 117.4
     - ran
   * - band2140
     - ss_bcs_cold_low
     - none
     - 2026-12-25 10:52:57
     - ``signoff sim benches/crossings.toml band2140 --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/band2140``
     - aab234a70109
     - 117.2
     - ran
   * - band2140
     - ff_bcs_hot_low
     - none
     - 2026-12-25 10:54:17
     - ``signoff sim benches/crossings.toml band2140 --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/band2140``
     - aab234a70109
     - 123.4
     - ran
   * - band2140
     - ff_wcs_hot_low
     - none
     - 2026-12-25 10:55:40
     - ``signoff sim benches/crossings.toml band2140 --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/band2140``
     - aab234a70109
     - 124.7
     - ran
   * - band960
     - tt_hot_low
     - none
     - 2026-12-25 10:56:50
     - ``signoff sim benches/crossings.toml band960 --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/band960``
     - b00c54a1ea3b
     - 53.8
     - ran
   * - band960
     - ss_wcs_hot_low
     - none
     - 2026-12-25 10:57:58
     - ``signoff sim benches/crossings.toml band960 --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/band960``
     - b00c54a1ea3b
     - 56.5
     - ran
   * - band960
     - ff_bcs_cold_high
     - none
     - 2026-12-25 10:58:23
     - ``signoff sim benches/crossings.toml band960 --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/band960``
     - b00c54a1ea3b
     - 54.4
     - ran
   * - band960
     - ss_bcs_cold_low
     - none
     - 2026-12-25 10:59:16
     - ``signoff sim benches/crossings.toml band960 --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/band960``
     - b00c54a1ea3b
     - 45.8
     - ran
   * - band960
     - ff_bcs_hot_low
     - none
     - 2026-12-25 10:59:30
     - ``signoff sim benches/crossings.toml band960 --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/band960``
     - b00c54a1ea3b
     - 49.1
     - ran
   * - band960
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:00:15
     - ``signoff sim benches/crossings.toml band960 --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/band960``
     - b00c54a1ea3b
     - 52.7
     - ran
   * - startup
     - tt_hot_low
     - none
     - 2026-12-25 11:00:28
     - ``signoff sim benches/crossings.toml startup --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/startup``
     - 765cd12ad434
     - 3.6
     - ran
   * - startup
     - ss_wcs_hot_low
     - none
     - 2026-12-25 11:00:32
     - ``signoff sim benches/crossings.toml startup --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/startup``
     - 765cd12ad434
     - 3.7
     - ran
   * - startup
     - ff_bcs_cold_high
     - none
     - 2026-12-25 11:00:38
     - ``signoff sim benches/crossings.toml startup --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/startup``
     - 765cd12ad434
     - 3.8
     - ran
   * - startup
     - ss_bcs_cold_low
     - none
     - 2026-12-25 11:00:43
     - ``signoff sim benches/crossings.toml startup --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/startup``
     - 765cd12ad434
     - 3.9
     - ran
   * - startup
     - ff_bcs_hot_low
     - none
     - 2026-12-25 11:00:48
     - ``signoff sim benches/crossings.toml startup --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/startup``
     - 765cd12ad434
     - 3.8
     - ran
   * - startup
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:00:53
     - ``signoff sim benches/crossings.toml startup --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/startup``
     - 765cd12ad434
     - 3.9
     - ran
   * - stability
     - tt_hot_low
     - none
     - 2026-12-25 11:00:58
     - ``signoff sim benches/crossings.toml stability --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/stability``
     - 003aa62ae65c
     - 1.9
     - ran
   * - stability
     - ss_wcs_hot_low
     - none
     - 2026-12-25 11:01:01
     - ``signoff sim benches/crossings.toml stability --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/stability``
     - 003aa62ae65c
     - 1.9
     - ran
   * - stability
     - ff_bcs_cold_high
     - none
     - 2026-12-25 11:01:04
     - ``signoff sim benches/crossings.toml stability --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/stability``
     - 003aa62ae65c
     - 1.9
     - ran
   * - stability
     - ss_bcs_cold_low
     - none
     - 2026-12-25 11:01:07
     - ``signoff sim benches/crossings.toml stability --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/stability``
     - 003aa62ae65c
     - 2.0
     - ran
   * - stability
     - ff_bcs_hot_low
     - none
     - 2026-12-25 11:01:10
     - ``signoff sim benches/crossings.toml stability --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/stability``
     - 003aa62ae65c
     - 1.8
     - ran
   * - stability
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:01:12
     - ``signoff sim benches/crossings.toml stability --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/stability``
     - 003aa62ae65c
     - 2.0
     - ran
   * - ifbuf
     - tt_hot_low
     - none
     - 2026-12-25 11:01:16
     - ``ngspice -b ifbuf.sp (in build/crossings/tt_hot_low/ifbuf)``
     - fe0d1b3920a6
     - 0.9
     - ran
   * - ifbuf
     - ss_wcs_hot_low
     - none
     - 2026-12-25 11:01:17
     - ``ngspice -b ifbuf.sp (in build/crossings/ss_wcs_hot_low/ifbuf)``
     - 774796d051eb
     - 0.8
     - ran
   * - ifbuf
     - ff_bcs_cold_high
     - none
     - 2026-12-25 11:01:18
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_bcs_cold_high/ifbuf)``
     - 78527c6b6392
     - 0.8
     - ran
   * - ifbuf
     - ss_bcs_cold_low
     - none
     - 2026-12-25 11:01:19
     - ``ngspice -b ifbuf.sp (in build/crossings/ss_bcs_cold_low/ifbuf)``
     - 3ab1e1e81386
     - 0.7
     - ran
   * - ifbuf
     - ff_bcs_hot_low
     - none
     - 2026-12-25 11:01:20
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_bcs_hot_low/ifbuf)``
     - 32fdd9d575d4
     - 0.8
     - ran
   * - ifbuf
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:01:20
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_wcs_hot_low/ifbuf)``
     - 52c73d7ecb4f
     - 0.9
     - ran
   * - dac
     - tt_hot_low
     - none
     - 2026-12-25 11:01:21
     - ``ngspice -b dac.sp (in build/crossings/tt_hot_low/dac)``
     - 11cd79a86847
     - 6.4
     - ran
   * - dac
     - ss_wcs_hot_low
     - none
     - 2026-12-25 11:01:21
     - ``ngspice -b dac.sp (in build/crossings/ss_wcs_hot_low/dac)``
     - b6f1ad0b9e01
     - 6.7
     - ran
   * - dac
     - ff_bcs_cold_high
     - none
     - 2026-12-25 11:01:28
     - ``ngspice -b dac.sp (in build/crossings/ff_bcs_cold_high/dac)``
     - 8541a8abf368
     - 7.2
     - ran
   * - dac
     - ss_bcs_cold_low
     - none
     - 2026-12-25 11:01:30
     - ``ngspice -b dac.sp (in build/crossings/ss_bcs_cold_low/dac)``
     - 80a949269890
     - 6.7
     - ran
   * - dac
     - ff_bcs_hot_low
     - none
     - 2026-12-25 11:01:37
     - ``ngspice -b dac.sp (in build/crossings/ff_bcs_hot_low/dac)``
     - d790357499d1
     - 8.0
     - ran
   * - dac
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:01:38
     - ``ngspice -b dac.sp (in build/crossings/ff_wcs_hot_low/dac)``
     - 579f3f995571
     - 8.1
     - ran
   * - comp
     - tt_hot_low
     - none
     - 2026-12-25 11:01:46
     - ``ngspice -b comp.sp (in build/crossings/tt_hot_low/comp)``
     - a1f8eba65659
     - 79.3
     - ran
   * - comp
     - ss_wcs_hot_low
     - none
     - 2026-12-25 11:01:47
     - ``ngspice -b comp.sp (in build/crossings/ss_wcs_hot_low/comp)``
     - e40d986572ed
     - 76.7
     - ran
   * - comp
     - ff_bcs_cold_high
     - none
     - 2026-12-25 11:03:17
     - ``ngspice -b comp.sp (in build/crossings/ff_bcs_cold_high/comp)``
     - 1be770bad733
     - 81.1
     - ran
   * - comp
     - ss_bcs_cold_low
     - none
     - 2026-12-25 11:03:24
     - ``ngspice -b comp.sp (in build/crossings/ss_bcs_cold_low/comp)``
     - 3eb149a0fb0d
     - 77.3
     - ran
   * - comp
     - ff_bcs_hot_low
     - none
     - 2026-12-25 11:05:00
     - ``ngspice -b comp.sp (in build/crossings/ff_bcs_hot_low/comp)``
     - 3283e511a418
     - 74.7
     - ran
   * - comp
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:05:06
     - ``ngspice -b comp.sp (in build/crossings/ff_wcs_hot_low/comp)``
     - 1aa8e643f79a
     - 77.2
     - ran
   * - cosim_sar
     - tt_hot_low
     - none
     - 2026-12-25 11:06:36
     - ``ngspice -b cosim_sar.sp (in build/crossings/tt_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cosim_sar
     - ss_wcs_hot_low
     - none
     - 2026-12-25 11:06:36
     - ``ngspice -b cosim_sar.sp (in build/crossings/ss_wcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.3
     - ran
   * - cosim_sar
     - ff_bcs_cold_high
     - none
     - 2026-12-25 11:06:37
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_bcs_cold_high/cosim_sar)``
     - d5393ff88751
     - 0.3
     - ran
   * - cosim_sar
     - ss_bcs_cold_low
     - none
     - 2026-12-25 11:06:37
     - ``ngspice -b cosim_sar.sp (in build/crossings/ss_bcs_cold_low/cosim_sar)``
     - ae90f3babf05
     - 0.3
     - ran
   * - cosim_sar
     - ff_bcs_hot_low
     - none
     - 2026-12-25 11:06:38
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_bcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.3
     - ran
   * - cosim_sar
     - ff_wcs_hot_low
     - none
     - 2026-12-25 11:06:38
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_wcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.3
     - ran
   * - cal
     - tt_hot_low
     - 1
     - 2026-12-25 10:29:01
     - ``signoff sim benches/crossings.toml cal --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/cal --samples 2``
     - f1f51326da57
     - 170.8
     - ran
   * - cal
     - tt_hot_low
     - 2
     - 2026-12-25 10:29:01
     - ``signoff sim benches/crossings.toml cal --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/cal --samples 2``
     - f1f51326da57
     - 170.8
     - ran
   * - cal
     - ss_wcs_hot_low
     - 1
     - 2026-12-25 10:29:01
     - ``signoff sim benches/crossings.toml cal --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/cal --samples 2``
     - f1f51326da57
     - 171.2
     - ran
   * - cal
     - ss_wcs_hot_low
     - 2
     - 2026-12-25 10:29:01
     - ``signoff sim benches/crossings.toml cal --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/cal --samples 2``
     - f1f51326da57
     - 171.2
     - ran
   * - cal
     - ff_bcs_cold_high
     - 1
     - 2026-12-25 10:36:45
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/cal --samples 2``
     - f1f51326da57
     - 167.4
     - ran
   * - cal
     - ff_bcs_cold_high
     - 2
     - 2026-12-25 10:36:45
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/cal --samples 2``
     - f1f51326da57
     - 167.4
     - ran
   * - cal
     - ss_bcs_cold_low
     - 1
     - 2026-12-25 10:36:46
     - ``signoff sim benches/crossings.toml cal --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/cal --samples 2``
     - f1f51326da57
     - 148.4
     - ran
   * - cal
     - ss_bcs_cold_low
     - 2
     - 2026-12-25 10:36:46
     - ``signoff sim benches/crossings.toml cal --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/cal --samples 2``
     - f1f51326da57
     - 148.4
     - ran
   * - cal
     - ff_bcs_hot_low
     - 1
     - 2026-12-25 10:43:14
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/cal --samples 2``
     - f1f51326da57
     - 148.1
     - ran
   * - cal
     - ff_bcs_hot_low
     - 2
     - 2026-12-25 10:43:14
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/cal --samples 2``
     - f1f51326da57
     - 148.1
     - ran
   * - cal
     - ff_wcs_hot_low
     - 1
     - 2026-12-25 10:44:04
     - ``signoff sim benches/crossings.toml cal --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/cal --samples 2``
     - f1f51326da57
     - 148.3
     - ran
   * - cal
     - ff_wcs_hot_low
     - 2
     - 2026-12-25 10:44:04
     - ``signoff sim benches/crossings.toml cal --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/cal --samples 2``
     - f1f51326da57
     - 148.3
     - ran

The CPU time of each bench over all crossings is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - CPU-minutes
   * - cal
     - 31.8
   * - band2140
     - 12.0
   * - band960
     - 5.2
   * - startup
     - 0.4
   * - stability
     - 0.2
   * - ifbuf
     - 0.1
   * - dac
     - 0.7
   * - comp
     - 7.8
   * - cosim_sar
     - 0.0
   * - all
     - 58.2
