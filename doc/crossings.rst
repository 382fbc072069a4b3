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
     - 11.41
     - 12.11
     - 14.06
     - 13.52
     - 11.05
     - 11.59
   * - core
     - band960
     - gain_db
     - at least 10 dB (gain_960)
     - 12.07
     - 12.79
     - 14.79
     - 14.19
     - 11.69
     - 12.29
   * - bias
     - startup
     - settle_ns
     - at most 2000 ns (loop_startup)
     - 417
     - 546.5
     - 249
     - 306.8
     - 347.7
     - 467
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
     - startup
     - settle_ns
     - at most 500 ns (loop_startup_fast)
     - 417
     - 546.5, fail
     - 249
     - 306.8
     - 347.7
     - 467
   * - bias
     - stability
     - phase_margin_deg
     - at least 60 deg (loop_stability)
     - 69.98
     - 70.39
     - 66.59
     - 68.83
     - 70.35
     - 67.72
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
     - 0.9418
     - 1.184
     - 0.486
     - 0.4662
     - 0.7091
     - 0.6808
   * - whole IP
     - cal
     - offset_pre_mv (seed 1)
     - at most 24 mV (offset_untrimmed, stretch)
     - 6.023
     - 6.353
     - 5.537
     - 5.322
     - 5.695
     - 6.204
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
     - 1.093
     - 1.16
     - 0.1566
     - 0.5695
     - 0.8964
     - 0.9685
   * - whole IP
     - cal
     - offset_pre_mv (seed 2)
     - at most 24 mV (offset_untrimmed, stretch)
     - 1.963
     - 2.042
     - 1.219
     - 1.425
     - 1.753
     - 1.903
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
     - -0.2171
     - -0.1465
     - -0.788
     - -0.69
     - -0.7153
     - -0.2007
   * - LO buffer
     - lobuf
     - imbalance_db
     - within +-0.2 dB (lobuf_imbalance)
     - 0.1004
     - 0.2139, fail
     - 0.0516
     - 0.0381
     - 0.1001
     - 0.2566, fail
   * - LO buffer
     - lobuf
     - lo_vpp_min
     - at least 0.7 V (lobuf_swing_low)
     - 0.786
     - 0.839
     - 0.874
     - 0.7492
     - 0.7359
     - 0.8423
   * - LO buffer
     - lobuf
     - lo_vpp_max
     - at most 1 V (lobuf_swing_high)
     - 0.9352
     - 0.9998
     - 0.9435
     - 0.7996
     - 0.8662
     - 1.029, fail
   * - LO buffer
     - lobuf
     - power_mw
     - at most 4 mW (lobuf_power)
     - 2.877
     - 2.765
     - 3.909
     - 2.694
     - 2.99
     - 2.96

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
     - -0.555
     - -0.5663
     - 0.0002
     - -0.1088
     - -0.2861
     - -1.203
   * - core
     - band2140
     - lo_settle_ns
     - 221.5
     - 265.9
     - 228.6
     - 154.7
     - 192.8
     - 339.4
   * - core
     - band2140
     - if_amplitude_mv
     - 33.29
     - 36.06
     - 45.14
     - 42.41
     - 31.91
     - 33.97
   * - core
     - band960
     - out_cm_drift_mv
     - -0.5559
     - -0.5906
     - 0.0066
     - -0.0982
     - -0.2822
     - -1.186
   * - core
     - band960
     - lo_settle_ns
     - 219.7
     - 264.5
     - 227.3
     - 153
     - 191.3
     - 338.8
   * - core
     - band960
     - if_amplitude_mv
     - 35.88
     - 38.99
     - 49.12
     - 45.82
     - 34.34
     - 36.81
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
     - -0
     - -0
     - 0
     - 0
     - -0
   * - bias
     - stability
     - ugf_off
     - 1.646e+06
     - 1.446e+06
     - 2.646e+06
     - 2.249e+06
     - 1.865e+06
     - 1.571e+06
   * - bias
     - stability
     - phase_off
     - -108.3
     - -108.4
     - -112.1
     - -108.3
     - -107.8
     - -111
   * - bias
     - stability
     - margin_off
     - 71.66
     - 71.57
     - 67.87
     - 71.71
     - 72.22
     - 69.04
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
     - -110
     - -109.6
     - -113.4
     - -111.2
     - -109.7
     - -112.3
   * - bias
     - stability
     - margin_held
     - 69.98
     - 70.39
     - 66.59
     - 68.83
     - 70.35
     - 67.72
   * - follower
     - ifbuf
     - if_level_mv
     - 456.3
     - 406.6
     - 646.7
     - 341.6
     - 500.8
     - 500.8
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
     - 247
     - 198.4
     - 477.5
     - 173.9
     - 291.2
     - 291.2
   * - follower
     - ifbuf
     - side_current_ma
     - 0.5727
     - 0.5162
     - 0.7772
     - 0.442
     - 0.6234
     - 0.6234
   * - follower
     - ifbuf
     - af
     - 0.8156
     - 0.8197
     - 0.8512
     - 0.8366
     - 0.8163
     - 0.8163
   * - follower
     - ifbuf
     - cin_ff
     - 339.4
     - 327.5
     - 343.5
     - 327.5
     - 349.9
     - 349.9
   * - follower
     - ifbuf
     - tone_out_mv
     - 48.8
     - 49.07
     - 50.92
     - 50.07
     - 48.84
     - 48.84
   * - follower
     - ifbuf
     - im3_dbc
     - -83.22
     - -82.13
     - -89.22
     - -81.08
     - -84.17
     - -84.17
   * - follower
     - ifbuf
     - if_low_mv
     - 407.7
     - 357.9
     - 596
     - 291.9
     - 452.2
     - 452.2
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
     - -0.3319
     - 0.1835
     - -0.0575
     - -0.2122
     - -0.2959
     - -0.6672
   * - whole IP
     - cal
     - code (seed 1)
     - 26
     - 26
     - 27
     - 26
     - 26
     - 26
   * - whole IP
     - cal
     - out_cm_drift_mv (seed 2)
     - -0.4465
     - 0.0746
     - -0.0033
     - -0.1808
     - -0.3456
     - -0.7484
   * - whole IP
     - cal
     - code (seed 2)
     - 33
     - 33
     - 33
     - 33
     - 33
     - 33
   * - LO buffer
     - lobuf
     - quad_error_915_deg
     - -0.2171
     - 0.0486
     - -0.788
     - -0.69
     - -0.7153
     - 0.0552
   * - LO buffer
     - lobuf
     - imbalance_915_db
     - 0.0245
     - -0.0046
     - 0.0516
     - 0.0381
     - 0.1001
     - -0.0063
   * - LO buffer
     - lobuf
     - lo_vpp_i_915
     - 0.9352
     - 0.9998
     - 0.9432
     - 0.7992
     - 0.8662
     - 1.029
   * - LO buffer
     - lobuf
     - lo_vpp_q_915
     - 0.9349
     - 0.9994
     - 0.9435
     - 0.7996
     - 0.8647
     - 1.029
   * - LO buffer
     - lobuf
     - power_915_mw
     - 2.877
     - 2.765
     - 3.909
     - 2.694
     - 2.99
     - 2.96
   * - LO buffer
     - lobuf
     - quad_error_1855_deg
     - -0.0167
     - -0.1457
     - 0.1335
     - 0.1107
     - 0.0947
     - -0.1828
   * - LO buffer
     - lobuf
     - imbalance_1855_db
     - 0.0098
     - 0.0907
     - -0.0328
     - -0.0246
     - -0.0661
     - 0.1106
   * - LO buffer
     - lobuf
     - lo_vpp_i_1855
     - 0.8466
     - 0.9146
     - 0.9119
     - 0.7809
     - 0.7836
     - 0.9227
   * - LO buffer
     - lobuf
     - lo_vpp_q_1855
     - 0.8456
     - 0.905
     - 0.9148
     - 0.783
     - 0.789
     - 0.9117
   * - LO buffer
     - lobuf
     - power_1855_mw
     - 2.846
     - 2.729
     - 3.868
     - 2.663
     - 2.965
     - 2.929
   * - LO buffer
     - lobuf
     - quad_error_2095_deg
     - -0.0731
     - -0.1465
     - 0.0564
     - 0.0455
     - 0.0296
     - -0.2007
   * - LO buffer
     - lobuf
     - imbalance_2095_db
     - 0.1004
     - 0.2139
     - -0.022
     - -0.0168
     - -0.0363
     - 0.2566
   * - LO buffer
     - lobuf
     - lo_vpp_i_2095
     - 0.7951
     - 0.8611
     - 0.874
     - 0.7492
     - 0.7359
     - 0.8677
   * - LO buffer
     - lobuf
     - lo_vpp_q_2095
     - 0.786
     - 0.839
     - 0.8761
     - 0.7507
     - 0.7389
     - 0.8423
   * - LO buffer
     - lobuf
     - power_2095_mw
     - 2.84
     - 2.722
     - 3.859
     - 2.655
     - 2.96
     - 2.924

5. Failures
===========

0 of 66 runs failed, and 4 failures were found in all. Each judged figure that missed
its limit, was not measured or came from a failed run is listed below, with each
failed run of a bench that has no judged figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Failure
   * - startup at ss_wcs_hot_low
     - settle_ns = 546.5 misses at most 500 ns (loop_startup_fast)
   * - lobuf at ss_wcs_hot_low
     - imbalance_db = 0.2139 misses within +-0.2 dB (lobuf_imbalance)
   * - lobuf at ff_wcs_hot_low
     - imbalance_db = 0.2566 misses within +-0.2 dB (lobuf_imbalance)
   * - lobuf at ff_wcs_hot_low
     - lo_vpp_max = 1.029 misses at most 1 V (lobuf_swing_high)

6. Runs
=======

Every run simulates the schematic netlists of circuits/, since benches/crossings.toml
gives no block a layout and the hand-run decks read the circuit files.
signoff/slamixcal.toml simulates slamixcal_core and slamixcal_dac from their extracted
layouts, so these figures leave out the parasitics of those blocks. The whole set was
run on 2026-12-26 03:50 UTC at commit bd94b2b, by the command below. It ran at most 2
simulations at a time, one thread each, and took 29.3 minutes.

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
     - 2026-12-26 04:05:33
     - ``signoff sim benches/crossings.toml band2140 --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/band2140``
     - 543f546221f4
     - 107.8
     - ran
   * - band2140
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:05:59
     - ``signoff sim benches/crossings.toml band2140 --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/band2140``
     - 543f546221f4
     - 106.5
     - ran
   * - band2140
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:07:20
     - ``signoff sim benches/crossings.toml band2140 --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/band2140``
     - 543f546221f4
     - 102.4
     - ran
   * - band2140
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:07:45
     - ``signoff sim benches/crossings.toml band2140 --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/band2140``
     - 543f546221f4
     - 98.9
     - ran
   * - band2140
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:09:02
     - ``signoff sim benches/crossings.toml band2140 --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/band2140``
     - 543f546221f4
     - 113.9
     - ran
   * - band2140
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:09:24
     - ``signoff sim benches/crossings.toml band2140 --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/band2140``
     - 543f546221f4
     - 115.1
     - ran
   * - band960
     - tt_hot_low
     - none
     - 2026-12-26 04:10:56
     - ``signoff sim benches/crossings.toml band960 --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/band960``
     - 001f813ddfea
     - 54.0
     - ran
   * - band960
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:11:18
     - ``signoff sim benches/crossings.toml band960 --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/band960``
     - 001f813ddfea
     - 55.0
     - ran
   * - band960
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:11:49
     - ``signoff sim benches/crossings.toml band960 --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/band960``
     - 001f813ddfea
     - 53.7
     - ran
   * - band960
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:12:13
     - ``signoff sim benches/crossings.toml band960 --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/band960``
     - 001f813ddfea
     - 55.3
     - ran
   * - band960
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:12:43
     - ``signoff sim benches/crossings.toml band960 --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/band960``
     - 001f813ddfea
     - 56.1
     - ran
   * - band960
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:13:08
     - ``signoff sim benches/crossings.toml band960 --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/band960``
     - 001f813ddfea
     - 60.6
     - ran
   * - startup
     - tt_hot_low
     - none
     - 2026-12-26 04:13:38
     - ``signoff sim benches/crossings.toml startup --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/startup``
     - 6732f9ae2df7
     - 3.9
     - ran
   * - startup
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:13:42
     - ``signoff sim benches/crossings.toml startup --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/startup``
     - 6732f9ae2df7
     - 5.5
     - ran
   * - startup
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:13:47
     - ``signoff sim benches/crossings.toml startup --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/startup``
     - 6732f9ae2df7
     - 4.9
     - ran
   * - startup
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:13:52
     - ``signoff sim benches/crossings.toml startup --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/startup``
     - 6732f9ae2df7
     - 4.6
     - ran
   * - startup
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:13:56
     - ``signoff sim benches/crossings.toml startup --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/startup``
     - 6732f9ae2df7
     - 5.1
     - ran
   * - startup
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:14:01
     - ``signoff sim benches/crossings.toml startup --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/startup``
     - 6732f9ae2df7
     - 4.0
     - ran
   * - stability
     - tt_hot_low
     - none
     - 2026-12-26 04:14:05
     - ``signoff sim benches/crossings.toml stability --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/stability``
     - 3e8d73c05471
     - 2.0
     - ran
   * - stability
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:14:06
     - ``signoff sim benches/crossings.toml stability --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/stability``
     - 3e8d73c05471
     - 2.5
     - ran
   * - stability
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:14:08
     - ``signoff sim benches/crossings.toml stability --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/stability``
     - 3e8d73c05471
     - 2.0
     - ran
   * - stability
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:14:08
     - ``signoff sim benches/crossings.toml stability --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/stability``
     - 3e8d73c05471
     - 1.8
     - ran
   * - stability
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:14:10
     - ``signoff sim benches/crossings.toml stability --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/stability``
     - 3e8d73c05471
     - 2.5
     - ran
   * - stability
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:14:10
     - ``signoff sim benches/crossings.toml stability --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/stability``
     - 3e8d73c05471
     - 1.9
     - ran
   * - ifbuf
     - tt_hot_low
     - none
     - 2026-12-26 04:15:43
     - ``ngspice -b ifbuf.sp (in build/crossings/tt_hot_low/ifbuf)``
     - 986a220296b7
     - 0.9
     - ran
   * - ifbuf
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:15:44
     - ``ngspice -b ifbuf.sp (in build/crossings/ss_wcs_hot_low/ifbuf)``
     - 1369780543a3
     - 1.2
     - ran
   * - ifbuf
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:15:44
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_bcs_cold_high/ifbuf)``
     - d2ff3646bed4
     - 1.2
     - ran
   * - ifbuf
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:15:45
     - ``ngspice -b ifbuf.sp (in build/crossings/ss_bcs_cold_low/ifbuf)``
     - 790efb3ce5dc
     - 1.4
     - ran
   * - ifbuf
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:15:45
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_bcs_hot_low/ifbuf)``
     - 1d20f0aa597b
     - 1.5
     - ran
   * - ifbuf
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:15:47
     - ``ngspice -b ifbuf.sp (in build/crossings/ff_wcs_hot_low/ifbuf)``
     - 3a42a8ecc894
     - 1.1
     - ran
   * - dac
     - tt_hot_low
     - none
     - 2026-12-26 04:15:47
     - ``ngspice -b dac.sp (in build/crossings/tt_hot_low/dac)``
     - 11cd79a86847
     - 7.1
     - ran
   * - dac
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:15:48
     - ``ngspice -b dac.sp (in build/crossings/ss_wcs_hot_low/dac)``
     - b6f1ad0b9e01
     - 7.0
     - ran
   * - dac
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:15:54
     - ``ngspice -b dac.sp (in build/crossings/ff_bcs_cold_high/dac)``
     - 8541a8abf368
     - 7.0
     - ran
   * - dac
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:15:55
     - ``ngspice -b dac.sp (in build/crossings/ss_bcs_cold_low/dac)``
     - 80a949269890
     - 7.7
     - ran
   * - dac
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:16:01
     - ``ngspice -b dac.sp (in build/crossings/ff_bcs_hot_low/dac)``
     - d790357499d1
     - 6.7
     - ran
   * - dac
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:16:03
     - ``ngspice -b dac.sp (in build/crossings/ff_wcs_hot_low/dac)``
     - 579f3f995571
     - 6.9
     - ran
   * - comp
     - tt_hot_low
     - none
     - 2026-12-26 04:16:08
     - ``ngspice -b comp.sp (in build/crossings/tt_hot_low/comp)``
     - a1f8eba65659
     - 71.6
     - ran
   * - comp
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:16:09
     - ``ngspice -b comp.sp (in build/crossings/ss_wcs_hot_low/comp)``
     - e40d986572ed
     - 73.4
     - ran
   * - comp
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:17:19
     - ``ngspice -b comp.sp (in build/crossings/ff_bcs_cold_high/comp)``
     - 1be770bad733
     - 73.0
     - ran
   * - comp
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:17:23
     - ``ngspice -b comp.sp (in build/crossings/ss_bcs_cold_low/comp)``
     - 3eb149a0fb0d
     - 70.8
     - ran
   * - comp
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:18:32
     - ``ngspice -b comp.sp (in build/crossings/ff_bcs_hot_low/comp)``
     - 3283e511a418
     - 72.6
     - ran
   * - comp
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:18:34
     - ``ngspice -b comp.sp (in build/crossings/ff_wcs_hot_low/comp)``
     - 1aa8e643f79a
     - 72.2
     - ran
   * - cosim_sar
     - tt_hot_low
     - none
     - 2026-12-26 04:19:45
     - ``ngspice -b cosim_sar.sp (in build/crossings/tt_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cosim_sar
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:19:45
     - ``ngspice -b cosim_sar.sp (in build/crossings/ss_wcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cosim_sar
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:19:45
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_bcs_cold_high/cosim_sar)``
     - d5393ff88751
     - 0.2
     - ran
   * - cosim_sar
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:19:46
     - ``ngspice -b cosim_sar.sp (in build/crossings/ss_bcs_cold_low/cosim_sar)``
     - ae90f3babf05
     - 0.2
     - ran
   * - cosim_sar
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:19:46
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_bcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cosim_sar
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:19:46
     - ``ngspice -b cosim_sar.sp (in build/crossings/ff_wcs_hot_low/cosim_sar)``
     - 2e247f1ec0fb
     - 0.2
     - ran
   * - cal
     - tt_hot_low
     - 1
     - 2026-12-26 03:50:27
     - ``signoff sim benches/crossings.toml cal --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 163.0
     - ran
   * - cal
     - tt_hot_low
     - 2
     - 2026-12-26 03:50:27
     - ``signoff sim benches/crossings.toml cal --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 163.0
     - ran
   * - cal
     - ss_wcs_hot_low
     - 1
     - 2026-12-26 03:50:27
     - ``signoff sim benches/crossings.toml cal --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 164.5
     - ran
   * - cal
     - ss_wcs_hot_low
     - 2
     - 2026-12-26 03:50:27
     - ``signoff sim benches/crossings.toml cal --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 164.5
     - ran
   * - cal
     - ff_bcs_cold_high
     - 1
     - 2026-12-26 03:55:54
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/cal --samples 2``
     - 21a682a1b9fb
     - 145.0
     - ran
   * - cal
     - ff_bcs_cold_high
     - 2
     - 2026-12-26 03:55:54
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/cal --samples 2``
     - 21a682a1b9fb
     - 145.0
     - ran
   * - cal
     - ss_bcs_cold_low
     - 1
     - 2026-12-26 03:55:57
     - ``signoff sim benches/crossings.toml cal --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/cal --samples 2``
     - 21a682a1b9fb
     - 127.9
     - ran
   * - cal
     - ss_bcs_cold_low
     - 2
     - 2026-12-26 03:55:57
     - ``signoff sim benches/crossings.toml cal --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/cal --samples 2``
     - 21a682a1b9fb
     - 127.9
     - ran
   * - cal
     - ff_bcs_hot_low
     - 1
     - 2026-12-26 04:00:15
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 158.4
     - ran
   * - cal
     - ff_bcs_hot_low
     - 2
     - 2026-12-26 04:00:15
     - ``signoff sim benches/crossings.toml cal --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 158.4
     - ran
   * - cal
     - ff_wcs_hot_low
     - 1
     - 2026-12-26 04:00:46
     - ``signoff sim benches/crossings.toml cal --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 156.0
     - ran
   * - cal
     - ff_wcs_hot_low
     - 2
     - 2026-12-26 04:00:46
     - ``signoff sim benches/crossings.toml cal --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/cal --samples 2``
     - 21a682a1b9fb
     - 156.0
     - ran
   * - lobuf
     - tt_hot_low
     - none
     - 2026-12-26 04:14:12
     - ``signoff sim benches/crossings.toml lobuf --corner tt_hot_low -j 1 --out build/crossings/tt_hot_low/lobuf``
     - eceb30ae445c
     - 29.7
     - ran
   * - lobuf
     - ss_wcs_hot_low
     - none
     - 2026-12-26 04:14:12
     - ``signoff sim benches/crossings.toml lobuf --corner ss_wcs_hot_low -j 1 --out build/crossings/ss_wcs_hot_low/lobuf``
     - eceb30ae445c
     - 30.3
     - ran
   * - lobuf
     - ff_bcs_cold_high
     - none
     - 2026-12-26 04:14:41
     - ``signoff sim benches/crossings.toml lobuf --corner ff_bcs_cold_high -j 1 --out build/crossings/ff_bcs_cold_high/lobuf``
     - eceb30ae445c
     - 28.8
     - ran
   * - lobuf
     - ss_bcs_cold_low
     - none
     - 2026-12-26 04:14:42
     - ``signoff sim benches/crossings.toml lobuf --corner ss_bcs_cold_low -j 1 --out build/crossings/ss_bcs_cold_low/lobuf``
     - eceb30ae445c
     - 29.1
     - ran
   * - lobuf
     - ff_bcs_hot_low
     - none
     - 2026-12-26 04:15:10
     - ``signoff sim benches/crossings.toml lobuf --corner ff_bcs_hot_low -j 1 --out build/crossings/ff_bcs_hot_low/lobuf``
     - eceb30ae445c
     - 33.9
     - ran
   * - lobuf
     - ff_wcs_hot_low
     - none
     - 2026-12-26 04:15:11
     - ``signoff sim benches/crossings.toml lobuf --corner ff_wcs_hot_low -j 1 --out build/crossings/ff_wcs_hot_low/lobuf``
     - eceb30ae445c
     - 33.8
     - ran

The CPU time of each bench over all crossings is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - CPU-minutes
   * - cal
     - 30.5
   * - band2140
     - 10.7
   * - band960
     - 5.6
   * - startup
     - 0.5
   * - stability
     - 0.2
   * - lobuf
     - 3.1
   * - ifbuf
     - 0.1
   * - dac
     - 0.7
   * - comp
     - 7.2
   * - cosim_sar
     - 0.0
   * - all
     - 58.7
