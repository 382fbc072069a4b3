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
     - 3.49
     - 0.4017
     - 487.66
     - 28
     - met
     - tt_clk_delay_0.0_sample_1
   * - 0.0
     - 2
     - 3.195
     - 0.5371
     - 487.66
     - 36
     - met
     - tt_clk_delay_0.0_sample_2
   * - 0.0
     - 3
     - 0.0912
     - 1.001
     - 487.66
     - 33
     - met
     - tt_clk_delay_0.0_sample_3
   * - 0.0
     - 4
     - 0.8411
     - 1.229
     - 487.66
     - 30
     - met
     - tt_clk_delay_0.0_sample_4
   * - 0.0
     - 5
     - 8.854
     - 1.022
     - 487.66
     - 22
     - met
     - tt_clk_delay_0.0_sample_5
   * - 260.4
     - 1
     - 3.49
     - 0.4015
     - 487.86
     - 28
     - met
     - tt_clk_delay_2.604167e-10_sample_1
   * - 260.4
     - 2
     - 3.195
     - 0.5374
     - 487.85
     - 36
     - met
     - tt_clk_delay_2.604167e-10_sample_2
   * - 260.4
     - 3
     - 0.0909
     - 1
     - 487.85
     - 33
     - met
     - tt_clk_delay_2.604167e-10_sample_3
   * - 260.4
     - 4
     - 0.8411
     - 1.23
     - 487.85
     - 30
     - met
     - tt_clk_delay_2.604167e-10_sample_4
   * - 260.4
     - 5
     - 8.854
     - 1.022
     - 487.85
     - 22
     - met
     - tt_clk_delay_2.604167e-10_sample_5
   * - 520.8
     - 1
     - 3.49
     - 0.402
     - 488.16
     - 28
     - met
     - tt_clk_delay_5.208333e-10_sample_1
   * - 520.8
     - 2
     - 3.195
     - 0.5372
     - 488.16
     - 36
     - met
     - tt_clk_delay_5.208333e-10_sample_2
   * - 520.8
     - 3
     - 0.0912
     - 1.001
     - 488.15
     - 33
     - met
     - tt_clk_delay_5.208333e-10_sample_3
   * - 520.8
     - 4
     - 0.8415
     - 1.229
     - 488.16
     - 30
     - met
     - tt_clk_delay_5.208333e-10_sample_4
   * - 520.8
     - 5
     - 8.854
     - 1.022
     - 488.16
     - 22
     - met
     - tt_clk_delay_5.208333e-10_sample_5
   * - 781.2
     - 1
     - 3.49
     - 0.4025
     - 488.46
     - 28
     - met
     - tt_clk_delay_7.8125e-10_sample_1
   * - 781.2
     - 2
     - 3.195
     - 0.5371
     - 488.36
     - 36
     - met
     - tt_clk_delay_7.8125e-10_sample_2
   * - 781.2
     - 3
     - 0.0911
     - 1.001
     - 488.46
     - 33
     - met
     - tt_clk_delay_7.8125e-10_sample_3
   * - 781.2
     - 4
     - 0.8406
     - 1.23
     - 488.46
     - 30
     - met
     - tt_clk_delay_7.8125e-10_sample_4
   * - 781.2
     - 5
     - 8.853
     - 1.023
     - 488.36
     - 22
     - met
     - tt_clk_delay_7.8125e-10_sample_5

The range over the seeds at each delay is given below, from the runs that did not
fail. Over the four delays, the final code of 0 of the 5 seeds changed, by at most 0
codes, and the offset after trim of a seed moved by at most 0.0013 mV.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 14

   * - Delay (ps)
     - offset_mv
     - offset_pre_mv
     - done_ns
     - Runs that met
   * - 0.0
     - 0.4017 to 1.229
     - 0.0912 to 8.854
     - 487.66 to 487.66
     - 5 of 5
   * - 260.4
     - 0.4015 to 1.23
     - 0.0909 to 8.854
     - 487.85 to 487.86
     - 5 of 5
   * - 520.8
     - 0.402 to 1.229
     - 0.0912 to 8.854
     - 488.15 to 488.16
     - 5 of 5
   * - 781.2
     - 0.4025 to 1.23
     - 0.0911 to 8.853
     - 488.36 to 488.46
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
     - met: 1.23 mV (at most 5) at tt clk_delay=7.8125e-10 sample 4; 20 values from 0.4015 to 1.23
   * - offset_untrimmed
     - met: 8.8545 mV (at most 24) at tt clk_delay=0.0 sample 5; 20 values from 0.0909 to 8.8545
   * - cal_time
     - met: 488.46 ns (at most 600) at tt clk_delay=7.8125e-10 sample 1; 20 values from 487.66 to 488.46

Every one of the 20 runs met offset_mv at most 5 mV (offset_trimmed) and done_ns at
most 600 ns (cal_time).

3. Run
======

signoff sim printed "Configured netlists" for the netlists that it simulated. It
supplied slamixcal_core (extracted by Magic) and slamixcal_dac (extracted by Magic) in
cells.spice (SHA-256 1e6ab99fc85e), and the blocks that it does not list come from the
circuit files that the deck includes. The run was made on 2026-12-25 12:23 UTC at
commit 4f4e42e, by the command below, which ran signoff sim with at most 3 simulations
at a time. It took 43.8 minutes and 125.3 CPU-minutes, and signoff sim ended with exit
status 0.

::

    python3 benches/clock_phase.py --jobs 3

The signoff sim command that it ran is given below.

::

    signoff sim signoff/slamixcal.toml cal --corner tt --samples 5 --at clk_delay=0,2.604167e-10,5.208333e-10,7.8125e-10 -j 3 --out build/clock_phase/signoff

No file of circuits, rtl, benches, mixer_measure, build/rtl or build/layout changed
while the runs were made.
