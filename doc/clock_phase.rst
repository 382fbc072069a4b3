======================================
slamixcal calibration clock phase
======================================

The LO at 960 MHz is exactly 48 periods of the 20 MHz calibration clock, so every
comparator decision of a calibration sees the same LO phase. The LO-rate ripple at the
IF pins is kept out of the decision by the comparator's two-section RC low-pass. The
cal bench was run at tt with the calibration clock delayed by 0, 1/4, 1/2 and 3/4 of
the LO period (1041.7 ps), each with the 5 mismatch seeds of the offset rows, to find
whether the trimmed offset depends on the LO phase at which the comparator decides.
The reset release stays at 412.5 ns, inside the clock's high phase at every delay.

The LO frequency and the clock's timing are read from benches/cal.sp and the bench
files that it includes, and the delay is set through the deck's .param clk_delay by
``signoff sim --at``. The seeds are those that signoff sim draws for a row's samples,
1 to 5.

1. Results
==========

The figures of each run are given below: the offset before trim, the offset after
trim, the time from reset release to cal_done, and the final code. Each run is held to
offset_mv at most 5 mV (offset_trimmed) and done_ns at most 600 ns (cal_time), read
from signoff/slamixcal.limits.toml. A run that failed, or a figure that was not
printed or was not a number, is a miss.

.. list-table::
   :header-rows: 1
   :widths: 8 5 11 10 9 6 26 25

   * - Delay (ps)
     - Seed
     - offset_pre_mv
     - offset_mv
     - done_ns
     - Code
     - Verdict
     - Run folder
   * - 0.0
     - 1
     - 3.702
     - 1.283
     - 487.66
     - 27
     - met
     - tt_clk_delay_0.0_sample_1
   * - 0.0
     - 2
     - 0.1716
     - 2.807
     - 487.66
     - 29
     - met
     - tt_clk_delay_0.0_sample_2
   * - 0.0
     - 3
     - 2.134
     - 1.2
     - 487.66
     - 33
     - met
     - tt_clk_delay_0.0_sample_3
   * - 0.0
     - 4
     - 1.295
     - 1.297
     - 487.66
     - 32
     - met
     - tt_clk_delay_0.0_sample_4
   * - 0.0
     - 5
     - 3.881
     - 0.8243
     - 487.66
     - 27
     - met
     - tt_clk_delay_0.0_sample_5
   * - 260.4
     - 1
     - 3.702
     - 1.284
     - 487.85
     - 27
     - met
     - tt_clk_delay_2.604167e-10_sample_1
   * - 260.4
     - 2
     - 0.1716
     - 2.807
     - 487.86
     - 29
     - met
     - tt_clk_delay_2.604167e-10_sample_2
   * - 260.4
     - 3
     - 2.134
     - 1.2
     - 487.86
     - 33
     - met
     - tt_clk_delay_2.604167e-10_sample_3
   * - 260.4
     - 4
     - 1.294
     - 1.296
     - 487.85
     - 32
     - met
     - tt_clk_delay_2.604167e-10_sample_4
   * - 260.4
     - 5
     - 3.881
     - 0.8243
     - 487.86
     - 27
     - met
     - tt_clk_delay_2.604167e-10_sample_5
   * - 520.8
     - 1
     - 3.702
     - 1.282
     - 488.16
     - 27
     - met
     - tt_clk_delay_5.208333e-10_sample_1
   * - 520.8
     - 2
     - 0.1712
     - 2.807
     - 488.16
     - 29
     - met
     - tt_clk_delay_5.208333e-10_sample_2
   * - 520.8
     - 3
     - 2.135
     - 1.2
     - 488.16
     - 33
     - met
     - tt_clk_delay_5.208333e-10_sample_3
   * - 520.8
     - 4
     - 1.294
     - 1.296
     - 488.15
     - 32
     - met
     - tt_clk_delay_5.208333e-10_sample_4
   * - 520.8
     - 5
     - 3.881
     - 0.8243
     - 488.16
     - 27
     - met
     - tt_clk_delay_5.208333e-10_sample_5
   * - 781.2
     - 1
     - 3.705
     - 1.281
     - 488.35
     - 27
     - met
     - tt_clk_delay_7.8125e-10_sample_1
   * - 781.2
     - 2
     - 0.1719
     - 2.807
     - 488.46
     - 29
     - met
     - tt_clk_delay_7.8125e-10_sample_2
   * - 781.2
     - 3
     - 2.135
     - 1.2
     - 488.36
     - 33
     - met
     - tt_clk_delay_7.8125e-10_sample_3
   * - 781.2
     - 4
     - 1.296
     - 1.295
     - 488.36
     - 32
     - met
     - tt_clk_delay_7.8125e-10_sample_4
   * - 781.2
     - 5
     - 3.881
     - 0.8243
     - 488.36
     - 27
     - met
     - tt_clk_delay_7.8125e-10_sample_5

The range over the seeds at each delay is given below, from the runs that did not
fail. Over the four delays, the final code of 0 of the 5 seeds changed, by at most 0
codes, and the offset after trim of a seed moved by at most 0.0026 mV.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 14

   * - Delay (ps)
     - offset_mv
     - offset_pre_mv
     - done_ns
     - Runs that met
   * - 0.0
     - 0.8243 to 2.807
     - 0.1716 to 3.881
     - 487.66 to 487.66
     - 5 of 5
   * - 260.4
     - 0.8243 to 2.807
     - 0.1716 to 3.881
     - 487.85 to 487.86
     - 5 of 5
   * - 520.8
     - 0.8243 to 2.807
     - 0.1712 to 3.881
     - 488.15 to 488.16
     - 5 of 5
   * - 781.2
     - 0.8243 to 2.807
     - 0.1719 to 3.881
     - 488.35 to 488.46
     - 5 of 5

2. Verdict
==========

signoff sim judged the rows of the cal bench over all of these runs, as printed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - signoff sim
   * - offset_trimmed
     - met: 2.8074 mV (at most 5) at tt clk_delay=2.604167e-10 sample 2; 20 values from 0.8243 to 2.8074
   * - offset_untrimmed
     - met: 3.8811 mV (at most 24) at tt clk_delay=0.0 sample 5; 20 values from 0.1712 to 3.8811
   * - cal_time
     - met: 488.46 ns (at most 600) at tt clk_delay=7.8125e-10 sample 2; 20 values from 487.66 to 488.46

Every one of the 20 runs met offset_mv at most 5 mV (offset_trimmed) and done_ns at
most 600 ns (cal_time).

3. Run
======

signoff sim printed "Configured netlists" for the netlists that it simulated. It
supplied slamixcal_core (extracted by the project) and slamixcal_dac (extracted by the
project) in cells.spice (SHA-256 7c2a1b6a7e4b), and the blocks that it does not list
come from the circuit files that the deck includes. The run was made on 2026-12-26
00:59 UTC at commit 0e63044, by the command below, which ran signoff sim with at most
2 simulations at a time. It took 40.7 minutes and 75.7 CPU-minutes, and signoff sim
ended with exit status 0.

::

    python3 benches/clock_phase.py --jobs 2

The signoff sim command that it ran is given below.

::

    signoff sim signoff/slamixcal.toml cal --corner tt --samples 5 --at clk_delay=0,2.604167e-10,5.208333e-10,7.8125e-10 -j 2 --out build/clock_phase/signoff

These files of the tree changed while the runs were made:
benches/crossing_corners.toml. Each run folder keeps the deck that ngspice ran.
