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

The benches band2140, band960, startup, stability, cal and lobuf are run by ``signoff
sim`` on benches/crossings.toml, one crossing a run. Its bench entries are those of
signoff/slamixcal.toml and signoff/slamixcal_iq.toml, and signoff loads the crossing's
models for every block.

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
     - 11.92
     - 12.49
     - 14.66
     - 14
     - 11.59
     - 11.95
   * - core
     - band960
     - gain_db
     - at least 10 dB (gain_960)
     - 12.34
     - 12.93
     - 15.12
     - 14.4
     - 11.99
     - 12.41
   * - bias
     - startup
     - settle_ns
     - at most 2000 ns (loop_startup)
     - 406.6
     - 579
     - 224.9
     - 276.3
     - 323.7
     - 611
   * - bias
     - startup
     - target_error_mv
     - within +-20 mV (loop_target)
     - -1.353
     - 0.394
     - 0.518
     - 1.279
     - -1.85
     - -2.342
   * - bias
     - startup
     - settle_ns
     - at most 500 ns (loop_startup_fast)
     - 406.6
     - 579, fail
     - 224.9
     - 276.3
     - 323.7
     - 611, fail
   * - bias
     - stability
     - phase_margin_deg
     - at least 60 deg (loop_stability)
     - 68.68
     - 69.7
     - 64.3
     - 66.52
     - 69.03
     - 67.5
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
     - 1.341
     - 2.436
     - 0.1665
     - 0.8276
     - 1.077
     - 1.103
   * - whole IP
     - cal
     - offset_pre_mv (seed 1)
     - at most 24 mV (offset_untrimmed, stretch)
     - 6.346
     - 6.646
     - 5.854
     - 5.659
     - 6.012
     - 6.42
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
     - 0.6125
     - 1.406
     - 0.4949
     - 0.8833
     - 0.4408
     - 1.247
   * - whole IP
     - cal
     - offset_pre_mv (seed 2)
     - at most 24 mV (offset_untrimmed, stretch)
     - 2.272
     - 2.264
     - 1.552
     - 1.734
     - 2.084
     - 2.144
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
   * - LO buffer
     - lobuf
     - quad_error_deg
     - within +-1 deg (lobuf_quad_error)
     - -0.1566
     - -0.0995
     - -0.6454
     - -0.5213
     - -0.5609
     - -0.4646
   * - LO buffer
     - lobuf
     - imbalance_db
     - within +-0.2 dB (lobuf_imbalance)
     - 0.0504
     - 0.1015
     - 0.031
     - 0.021
     - 0.0585
     - 0.1224
   * - LO buffer
     - lobuf
     - lo_vpp_min
     - at least 0.7 V (lobuf_swing_low)
     - 0.8529
     - 0.9252
     - 0.7969
     - 0.7989
     - 0.775
     - 0.8984
   * - LO buffer
     - lobuf
     - lo_vpp_max
     - at most 1 V (lobuf_swing_high)
     - 0.9204
     - 1.008, fail
     - 0.8107
     - 0.8087
     - 0.8306
     - 0.995
   * - LO buffer
     - lobuf
     - quad_error_deg
     - within +-2 deg (lobuf_quad_mismatch)
     - -0.1566
     - -0.0995
     - -0.6454
     - -0.5213
     - -0.5609
     - -0.4646
   * - LO buffer
     - lobuf
     - imbalance_db
     - within +-0.3 dB (lobuf_imbalance_mismatch)
     - 0.0504
     - 0.1015
     - 0.031
     - 0.021
     - 0.0585
     - 0.1224
   * - LO buffer
     - lobuf
     - power_mw
     - at most 4 mW (lobuf_power)
     - 3.049
     - 3.016
     - 3.868
     - 3.035
     - 3.092
     - 3.086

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
     - -0.3949
     - -0.7584
     - 0.0336
     - 0.0083
     - -0.1338
     - -0.8398
   * - core
     - band2140
     - lo_settle_ns
     - 185.7
     - 233.4
     - 207.6
     - 224.3
     - 160.4
     - 325.1
   * - core
     - band2140
     - if_amplitude_mv
     - 35.28
     - 37.68
     - 48.35
     - 44.82
     - 33.96
     - 35.4
   * - core
     - band960
     - out_cm_drift_mv
     - -0.3898
     - -0.7605
     - 0.0332
     - 0.0114
     - -0.1297
     - -0.8315
   * - core
     - band960
     - lo_settle_ns
     - 184.7
     - 232.8
     - 206.6
     - 217.5
     - 159.6
     - 325.7
   * - core
     - band960
     - if_amplitude_mv
     - 37.01
     - 39.64
     - 50.99
     - 46.97
     - 35.56
     - 37.35
   * - bias
     - startup
     - final_mean_v
     - 0.599
     - 0.537
     - 1.018
     - 0.7838
     - 0.6637
     - 0.5297
   * - bias
     - startup
     - final_drift_mv
     - -0
     - -0
     - 0
     - -0
     - 0
     - 0
   * - bias
     - stability
     - ugf_off
     - 1.915e+06
     - 1.648e+06
     - 3.103e+06
     - 2.701e+06
     - 2.166e+06
     - 1.827e+06
   * - bias
     - stability
     - phase_off
     - -109.9
     - -109.8
     - -114.7
     - -111.7
     - -109.2
     - -112.5
   * - bias
     - stability
     - margin_off
     - 70.13
     - 70.2
     - 65.25
     - 68.35
     - 70.84
     - 67.52
   * - bias
     - stability
     - ugf_held
     - 1.962e+06
     - 1.621e+06
     - 3.108e+06
     - 2.804e+06
     - 2.255e+06
     - 1.746e+06
   * - bias
     - stability
     - phase_held
     - -111.3
     - -110.3
     - -115.7
     - -113.5
     - -111
     - -112.5
   * - bias
     - stability
     - margin_held
     - 68.68
     - 69.7
     - 64.3
     - 66.52
     - 69.03
     - 67.5
   * - follower
     - ifbuf
     - if_level_mv
     - 428.5
     - 379.7
     - 624.7
     - 319
     - 472.9
     - 472.9
   * - follower
     - ifbuf
     - sink_vdsat_mv
     - 149.3
     - 148.2
     - 109.2
     - 107.8
     - 149.6
     - 149.6
   * - follower
     - ifbuf
     - sink_margin_mv
     - 219.2
     - 171.5
     - 455.6
     - 151.2
     - 263.4
     - 263.4
   * - follower
     - ifbuf
     - side_current_ma
     - 1.115
     - 1.026
     - 1.399
     - 0.9099
     - 1.198
     - 1.198
   * - follower
     - ifbuf
     - af
     - 0.8314
     - 0.8364
     - 0.8565
     - 0.8495
     - 0.8311
     - 0.8311
   * - follower
     - ifbuf
     - cin_ff
     - 336.3
     - 324.3
     - 343.7
     - 325.6
     - 347.1
     - 347.1
   * - follower
     - ifbuf
     - tone_out_mv
     - 49.75
     - 50.06
     - 51.23
     - 50.84
     - 49.71
     - 49.71
   * - follower
     - ifbuf
     - im3_dbc
     - -88.14
     - -88.05
     - -93.01
     - -88.96
     - -88.55
     - -88.55
   * - follower
     - ifbuf
     - if_low_mv
     - 379
     - 329.9
     - 573.7
     - 268.4
     - 423.4
     - 423.4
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
     - -0.564
     - -0.5012
     - 0.1092
     - 0.0216
     - -0.2407
     - -1.003
   * - whole IP
     - cal
     - code (seed 1)
     - 26
     - 27
     - 26
     - 26
     - 26
     - 26
   * - whole IP
     - cal
     - out_cm_drift_mv (seed 2)
     - -0.4958
     - -0.2328
     - 0.0973
     - -0.0006
     - -0.2306
     - -0.765
   * - whole IP
     - cal
     - code (seed 2)
     - 34
     - 33
     - 33
     - 33
     - 34
     - 33
   * - LO buffer
     - lobuf
     - quad_error_915_deg
     - -0.1566
     - 0.0161
     - -0.6454
     - -0.5213
     - -0.5609
     - 0.0486
   * - LO buffer
     - lobuf
     - imbalance_915_db
     - 0.01
     - -0.0003
     - 0.031
     - 0.021
     - 0.0585
     - -0.0021
   * - LO buffer
     - lobuf
     - lo_vpp_i_915
     - 0.919
     - 1.008
     - 0.8092
     - 0.805
     - 0.8282
     - 0.995
   * - LO buffer
     - lobuf
     - lo_vpp_q_915
     - 0.9204
     - 1.007
     - 0.8107
     - 0.8068
     - 0.8306
     - 0.9942
   * - LO buffer
     - lobuf
     - power_915_mw
     - 3.049
     - 3.016
     - 3.867
     - 3.035
     - 3.092
     - 3.086
   * - LO buffer
     - lobuf
     - quad_error_1855_deg
     - -0.0231
     - -0.0995
     - 0.1488
     - 0.1146
     - 0.139
     - -0.3054
   * - LO buffer
     - lobuf
     - imbalance_1855_db
     - 0.0048
     - 0.0399
     - -0.014
     - -0.0101
     - -0.0365
     - 0.0504
   * - LO buffer
     - lobuf
     - lo_vpp_i_1855
     - 0.8851
     - 0.9715
     - 0.8061
     - 0.8083
     - 0.7986
     - 0.9427
   * - LO buffer
     - lobuf
     - lo_vpp_q_1855
     - 0.8847
     - 0.9666
     - 0.8065
     - 0.8087
     - 0.8008
     - 0.9381
   * - LO buffer
     - lobuf
     - power_1855_mw
     - 3.037
     - 2.983
     - 3.868
     - 3.024
     - 3.087
     - 3.077
   * - LO buffer
     - lobuf
     - quad_error_2095_deg
     - -0.1233
     - -0.0983
     - 0.0696
     - 0.0552
     - 0.0549
     - -0.4646
   * - LO buffer
     - lobuf
     - imbalance_2095_db
     - 0.0504
     - 0.1015
     - -0.0093
     - -0.0074
     - -0.021
     - 0.1224
   * - LO buffer
     - lobuf
     - lo_vpp_i_2095
     - 0.8573
     - 0.9373
     - 0.7969
     - 0.7989
     - 0.775
     - 0.9103
   * - LO buffer
     - lobuf
     - lo_vpp_q_2095
     - 0.8529
     - 0.9252
     - 0.7977
     - 0.7997
     - 0.7766
     - 0.8984
   * - LO buffer
     - lobuf
     - power_2095_mw
     - 3.033
     - 2.973
     - 3.867
     - 3.019
     - 3.085
     - 3.074

5. Failures
===========

0 of 66 runs failed, and 3 failures were found in all. Each judged figure that missed
its limit, was not measured or came from a failed run is listed below, with each
failed run of a bench that has no judged figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Failure
   * - startup at ss_wcs_hot_low
     - settle_ns = 579 misses at most 500 ns (loop_startup_fast)
   * - startup at ff_wcs_hot_low
     - settle_ns = 611 misses at most 500 ns (loop_startup_fast)
   * - lobuf at ss_wcs_hot_low
     - lo_vpp_max = 1.008 misses at most 1 V (lobuf_swing_high)

6. Runs
=======

Every run simulates the schematic netlists of circuits/, since benches/crossings.toml
gives no block a layout and the hand-run decks read the circuit files.
signoff/slamixcal.toml simulates slamixcal_core and slamixcal_dac from their extracted
layouts, so these figures leave out the parasitics of those blocks. The whole set was
run on 2026-12-26 22:23 UTC at commit 56845c7, with uncommitted changes in
benches/crossing_corners.toml, benches/pair_crossings.py, by the command below. It ran
at most 2 simulations at a time, one thread each, and took 27.0 minutes.

::

    python3 benches/crossings.py --jobs 2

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
     - 2026-12-26 22:32:43
     - ``signoff sim benches/crossings.toml band2140 --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/band2140``
     - 5572f6387cae
     - 126.4
     - ran
   * - band2140
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:33:56
     - ``signoff sim benches/crossings.toml band2140 --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/band2140``
     - 5572f6387cae
     - 138.1
     - ran
   * - band2140
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:34:49
     - ``signoff sim benches/crossings.toml band2140 --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/band2140``
     - 5572f6387cae
     - 130.3
     - ran
   * - band2140
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:36:14
     - ``signoff sim benches/crossings.toml band2140 --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/band2140``
     - 5572f6387cae
     - 104.8
     - ran
   * - band2140
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:36:59
     - ``signoff sim benches/crossings.toml band2140 --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/band2140``
     - 5572f6387cae
     - 112.3
     - ran
   * - band2140
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:37:58
     - ``signoff sim benches/crossings.toml band2140 --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/band2140``
     - 5572f6387cae
     - 142.0
     - ran
   * - band960
     - tt_hot_low
     - none
     - 2026-12-26 22:38:51
     - ``signoff sim benches/crossings.toml band960 --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/band960``
     - d8a932ba5f8a
     - 75.4
     - ran
   * - band960
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:40:06
     - ``signoff sim benches/crossings.toml band960 --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/band960``
     - d8a932ba5f8a
     - 75.7
     - ran
   * - band960
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:40:19
     - ``signoff sim benches/crossings.toml band960 --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/band960``
     - d8a932ba5f8a
     - 84.3
     - ran
   * - band960
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:41:21
     - ``signoff sim benches/crossings.toml band960 --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/band960``
     - d8a932ba5f8a
     - 66.0
     - ran
   * - band960
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:41:43
     - ``signoff sim benches/crossings.toml band960 --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/band960``
     - d8a932ba5f8a
     - 67.6
     - ran
   * - band960
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:42:26
     - ``signoff sim benches/crossings.toml band960 --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/band960``
     - d8a932ba5f8a
     - 70.3
     - ran
   * - startup
     - tt_hot_low
     - none
     - 2026-12-26 22:42:50
     - ``signoff sim benches/crossings.toml startup --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/startup``
     - a517232aa594
     - 4.7
     - ran
   * - startup
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:42:54
     - ``signoff sim benches/crossings.toml startup --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/startup``
     - a517232aa594
     - 5.2
     - ran
   * - startup
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:42:59
     - ``signoff sim benches/crossings.toml startup --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/startup``
     - a517232aa594
     - 5.4
     - ran
   * - startup
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:43:04
     - ``signoff sim benches/crossings.toml startup --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/startup``
     - a517232aa594
     - 4.2
     - ran
   * - startup
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:43:08
     - ``signoff sim benches/crossings.toml startup --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/startup``
     - a517232aa594
     - 6.5
     - ran
   * - startup
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:43:14
     - ``signoff sim benches/crossings.toml startup --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/startup``
     - a517232aa594
     - 6.1
     - ran
   * - stability
     - tt_hot_low
     - none
     - 2026-12-26 22:43:20
     - ``signoff sim benches/crossings.toml stability --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/stability``
     - 10e71cead14b
     - 2.8
     - ran
   * - stability
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:43:22
     - ``signoff sim benches/crossings.toml stability --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/stability``
     - 10e71cead14b
     - 2.8
     - ran
   * - stability
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:43:25
     - ``signoff sim benches/crossings.toml stability --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/stability``
     - 10e71cead14b
     - 2.8
     - ran
   * - stability
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:43:27
     - ``signoff sim benches/crossings.toml stability --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/stability``
     - 10e71cead14b
     - 3.1
     - ran
   * - stability
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:43:30
     - ``signoff sim benches/crossings.toml stability --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/stability``
     - 10e71cead14b
     - 2.5
     - ran
   * - stability
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:43:32
     - ``signoff sim benches/crossings.toml stability --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/stability``
     - 10e71cead14b
     - 2.2
     - ran
   * - ifbuf
     - tt_hot_low
     - none
     - 2026-12-26 22:45:18
     - ``ngspice -b ifbuf.sp (in build/crossings/tt_hot_low/ifbuf)``
     - 73743a500ca0
     - 0.9
     - ran
   * - ifbuf
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:45:19
     - ``ngspice -b ifbuf.sp (in build/crossings/ss_wcs_hot_low/ifbuf)``
     - 4909f74b3aa5
     - 0.9
     - ran
   * - ifbuf
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:45:20
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_bcs_cold_high/ifbuf)``
     - 751031c21701
     - 0.7
     - ran
   * - ifbuf
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:45:20
     - ``ngspice -b ifbuf.sp (in build/crossings/ss_bcs_cold_low/ifbuf)``
     - 040b8ee3e991
     - 0.9
     - ran
   * - ifbuf
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:45:21
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_bcs_hot_low/ifbuf)``
     - 0a66ecd8e8d1
     - 1.2
     - ran
   * - ifbuf
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:45:22
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_wcs_hot_low/ifbuf)``
     - 737be79d054b
     - 1.2
     - ran
   * - dac
     - tt_hot_low
     - none
     - 2026-12-26 22:45:24
     - ``ngspice -b dac.sp (in build/crossings/tt_hot_low/dac)``
     - 11cd79a86847
     - 8.3
     - ran
   * - dac
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:45:30
     - ``ngspice -b dac.sp (in build/crossings/ss_wcs_hot_low/dac)``
     - b6f1ad0b9e01
     - 11.6
     - ran
   * - dac
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:45:32
     - ``ngspice -b dac.sp (in build/crossings/ff_bcs_cold_high/dac)``
     - 8541a8abf368
     - 8.3
     - ran
   * - dac
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:45:40
     - ``ngspice -b dac.sp (in build/crossings/ss_bcs_cold_low/dac)``
     - 80a949269890
     - 8.1
     - ran
   * - dac
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:45:42
     - ``ngspice -b dac.sp (in build/crossings/ff_bcs_hot_low/dac)``
     - d790357499d1
     - 7.2
     - ran
   * - dac
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:45:48
     - ``ngspice -b dac.sp (in build/crossings/ff_wcs_hot_low/dac)``
     - 579f3f995571
     - 7.6
     - ran
   * - comp
     - tt_hot_low
     - none
     - 2026-12-26 22:45:49
     - ``ngspice -b comp.sp (in build/crossings/tt_hot_low/comp)``
     - a1f8eba65659
     - 80.6
     - ran
   * - comp
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:45:56
     - ``ngspice -b comp.sp (in build/crossings/ss_wcs_hot_low/comp)``
     - e40d986572ed
     - 85.8
     - ran
   * - comp
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:47:09
     - ``ngspice -b comp.sp (in build/crossings/ff_bcs_cold_high/comp)``
     - 1be770bad733
     - 91.4
     - ran
   * - comp
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:47:22
     - ``ngspice -b comp.sp (in build/crossings/ss_bcs_cold_low/comp)``
     - 3eb149a0fb0d
     - 83.7
     - ran
   * - comp
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:48:41
     - ``ngspice -b comp.sp (in build/crossings/ff_bcs_hot_low/comp)``
     - 3283e511a418
     - 82.4
     - ran
   * - comp
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:48:45
     - ``ngspice -b comp.sp (in build/crossings/ff_wcs_hot_low/comp)``
     - 1aa8e643f79a
     - 74.9
     - ran
   * - cosim_sar
     - tt_hot_low
     - none
     - 2026-12-26 22:50:00
     - ``ngspice -b cosim_sar.sp (in build/crossings/tt_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.3
     - ran
   * - cosim_sar
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:50:01
     - ``ngspice -b cosim_sar.sp (in build/crossings/ss_wcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.3
     - ran
   * - cosim_sar
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:50:01
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_bcs_cold_high/cosim_sar)``
     - d5393ff88751
     - 0.2
     - ran
   * - cosim_sar
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:50:01
     - ``ngspice -b cosim_sar.sp (in build/crossings/ss_bcs_cold_low/cosim_sar)``
     - ae90f3babf05
     - 0.2
     - ran
   * - cosim_sar
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:50:01
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_bcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cosim_sar
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:50:02
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_wcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cal
     - tt_hot_low
     - 1
     - 2026-12-26 22:23:03
     - ``signoff sim benches/crossings.toml cal --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/cal --samples 2``
     - 46aeac93490a
     - 103.6
     - ran
   * - cal
     - tt_hot_low
     - 2
     - 2026-12-26 22:23:03
     - ``signoff sim benches/crossings.toml cal --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/cal --samples 2``
     - 46aeac93490a
     - 103.6
     - ran
   * - cal
     - ss_wcs_hot_low
     - 1
     - 2026-12-26 22:23:03
     - ``signoff sim benches/crossings.toml cal --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/cal --samples 2``
     - 46aeac93490a
     - 105.7
     - ran
   * - cal
     - ss_wcs_hot_low
     - 2
     - 2026-12-26 22:23:03
     - ``signoff sim benches/crossings.toml cal --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/cal --samples 2``
     - 46aeac93490a
     - 105.7
     - ran
   * - cal
     - ff_bcs_cold_high
     - 1
     - 2026-12-26 22:26:32
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/cal --samples 2``
     - 46aeac93490a
     - 103.8
     - ran
   * - cal
     - ff_bcs_cold_high
     - 2
     - 2026-12-26 22:26:32
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/cal --samples 2``
     - 46aeac93490a
     - 103.8
     - ran
   * - cal
     - ss_bcs_cold_low
     - 1
     - 2026-12-26 22:26:36
     - ``signoff sim benches/crossings.toml cal --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/cal --samples 2``
     - 46aeac93490a
     - 83.0
     - ran
   * - cal
     - ss_bcs_cold_low
     - 2
     - 2026-12-26 22:26:36
     - ``signoff sim benches/crossings.toml cal --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/cal --samples 2``
     - 46aeac93490a
     - 83.0
     - ran
   * - cal
     - ff_bcs_hot_low
     - 1
     - 2026-12-26 22:29:25
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/cal --samples 2``
     - 46aeac93490a
     - 98.4
     - ran
   * - cal
     - ff_bcs_hot_low
     - 2
     - 2026-12-26 22:29:25
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/cal --samples 2``
     - 46aeac93490a
     - 98.4
     - ran
   * - cal
     - ff_wcs_hot_low
     - 1
     - 2026-12-26 22:30:02
     - ``signoff sim benches/crossings.toml cal --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/cal --samples 2``
     - 46aeac93490a
     - 116.2
     - ran
   * - cal
     - ff_wcs_hot_low
     - 2
     - 2026-12-26 22:30:02
     - ``signoff sim benches/crossings.toml cal --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/cal --samples 2``
     - 46aeac93490a
     - 116.2
     - ran
   * - lobuf
     - tt_hot_low
     - none
     - 2026-12-26 22:43:33
     - ``signoff sim benches/crossings.toml lobuf --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/lobuf``
     - aa8ac9d4575d
     - 34.3
     - ran
   * - lobuf
     - ss_wcs_hot_low
     - none
     - 2026-12-26 22:43:36
     - ``signoff sim benches/crossings.toml lobuf --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/lobuf``
     - aa8ac9d4575d
     - 37.2
     - ran
   * - lobuf
     - ff_bcs_cold_high
     - none
     - 2026-12-26 22:44:07
     - ``signoff sim benches/crossings.toml lobuf --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/lobuf``
     - aa8ac9d4575d
     - 32.6
     - ran
   * - lobuf
     - ss_bcs_cold_low
     - none
     - 2026-12-26 22:44:13
     - ``signoff sim benches/crossings.toml lobuf --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/lobuf``
     - aa8ac9d4575d
     - 38.0
     - ran
   * - lobuf
     - ff_bcs_hot_low
     - none
     - 2026-12-26 22:44:39
     - ``signoff sim benches/crossings.toml lobuf --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/lobuf``
     - aa8ac9d4575d
     - 39.0
     - ran
   * - lobuf
     - ff_wcs_hot_low
     - none
     - 2026-12-26 22:44:50
     - ``signoff sim benches/crossings.toml lobuf --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/lobuf``
     - aa8ac9d4575d
     - 40.0
     - ran

The CPU time of each bench over all crossings is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - CPU-minutes
   * - cal
     - 20.4
   * - band2140
     - 12.6
   * - band960
     - 7.3
   * - startup
     - 0.5
   * - stability
     - 0.3
   * - lobuf
     - 3.7
   * - ifbuf
     - 0.1
   * - dac
     - 0.9
   * - comp
     - 8.3
   * - cosim_sar
     - 0.0
   * - all
     - 54.0
