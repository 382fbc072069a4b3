======================================================
slamixcal: self-trimming down-conversion mixer datasheet
======================================================

1. Description
==============

slamixcal is a double-balanced down-conversion mixer for a GSM, DECT and UMTS receiver
on IHP SG13G2. It converts 960, 1900 and 2140 MHz to an IF of 45 MHz with at least
10 dB of conversion gain at every corner, the core extracted from its layout. A
pseudo-differential NMOS RF pair drives an NMOS switching quad into rppd loads, and
rsil bleed resistors from VDD inject about three quarters of each RF transistor's current
into the quad's sources (charge injection). The quad and the loads then carry only
about a quarter of the current, so the load drop stays small and the source followers
that drive the IF pins keep their headroom at 1.08 V. A common-mode loop holds the
quad's current against rsil's spread and the LO's rectified swing. The RF current
floats with rsil and the supply, 1.25 to 1.60 mA a side over the sign-off corners
(budget bench, LO held, schematic, circuits of commit 04ec400), above the 0.9 mA of
the specification's outline, and the loads drop 0.41 V at tt rather than 0.28 V, which
leaves the load nodes at 0.69 V at ss_cold (startup bench, sign-off run of commit
04ec400). Both buy gain at low supply and heat (design notes 2.6 and 6.4).

At start-up a SAR trims the IF offset with a 6-bit current-steering DAC on the load
nodes. A PMOS-input StrongARM comparator behind an RC low-pass at the IF pins decides
each bit, and the SAR then powers the comparator down and raises cal_done. The block
diagram is shown below.

::

  rf_p/rf_n --Cc--+--Rb-- vb_rf          VDD ---+--------+---- VDD
                  |                             RL       RL
             [RF pair] <- Rd (rsil) <- VDD      |        |
                  |  V1                 out_p --+--Rs-+--+-- out_n --> [followers] --> if_p/if_n
             [quad] <--Cc-- lo_p/lo_n            \____|_/                     |
                  ^  vb_lop, vb_lon             out_cm|  [DAC] <-- code[5:0]   v
  iref --> [bias: mirrors, replica, CM loop] <--------+          [RC, comparator] --> q
              -> vb_rf vb_lo vb_fol vb_dac            clk, rst_n --> [SAR] --> code, cmp_en, cal_done

The blocks are hand-written SPICE subcircuits in circuits/, the SAR is SystemVerilog
in rtl/, and the core and the DAC are drawn by Magic scripts in layout/. A Verilog-A
model of the analog path (model/slamixcal.va) serves the records that are too long
for transistors. The I/Q pair, slamixcal_iq, puts two of these mixers on one RF input
and one quadrature LO buffer (section 11).

2. Pins
=======

The IP's pins are listed below. The IF pins' DC level is the common mode that a
following stage sees, from the power bench with the core and DAC extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V nominal
   * - rf_p, rf_n
     - input
     - RF, AC-coupled on chip (4 pF), driven from a 100 Ohm differential source
   * - lo_p, lo_n
     - input
     - LO, 0.8 V p-p differential sine, AC-coupled on chip (2 pF), low-side (915, 1855
       and 2095 MHz)
   * - if_p, if_n
     - output
     - IF at 45 MHz into 1 kOhm and 1 pF on each side. DC level 0.410 V at tt, 0.242 V
       at ss_cold and 0.589 V at ff_hot (power bench, sign-off run of commit 04ec400
       and signoff sim at commit 8dc14dc)
   * - iref
     - input
     - 50 uA reference current drawn from VDD
   * - clk
     - input
     - 20 MHz calibration clock
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops
   * - cal_done
     - output
     - high once the trim code is stored

3. Operating conditions
=======================

The IP is specified over the conditions below. The sign-off corners are tt (tt, 1.2 V,
27 C, typical passives), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff,
1.32 V, 85 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Reference current iref (uA)
     -
     - 50
     -
   * - LO level, differential open circuit (V p-p)
     -
     - 0.8
     -
   * - RF source, differential (Ohm)
     -
     - 100
     -
   * - RF level for the gain figures (dBm, available)
     -
     - -40
     -
   * - Calibration clock (MHz)
     -
     - 20
     -
   * - IF load on each pin
     -
     - 1 kOhm and 1 pF
     -

4. Start-up
===========

The IP must be started in the order below.

1. Ramp VDD and apply iref. After a 1 us supply ramp the common-mode loop settles
   within 0.5 us of VDD reaching 90% at each sign-off corner (loop_startup_fast in
   section 5, startup bench). Faster ramps take longer: from the function bench's
   0.2 us ramp it takes 0.53 us at ss_cold and 0.54 us at ff_hot (startup bench with
   ramp=0.2u, core and DAC extracted, signoff sim on the circuits of commit b02e769).
2. Start the LO and the 20 MHz clock with the RF input quiet, and hold rst_n low. The
   loop settles again when the LO starts, because the LO lifts the quad's source node.
3. Release rst_n no earlier than 0.8 us after VDD has reached 90% of its value, and
   0.4 us after the LO has started. A calibration before that would trim an offset
   that is not the final one. This 0.8 us is the reset's minimum length at start-up.
   It covers the loop's start-up from a 0.2 us ramp at the sign-off corners (0.54 us
   at most) and at the slowest crossing of process, supply and temperature from a
   1 us ramp (0.61 us at ff, wcs, 85 C, 1.08 V, schematic). From a 10 ns ramp at that
   crossing the loop takes 0.91 us to come within 5 mV, and a release 0.81 us after
   VDD reached 90% still trimmed to the offset of the 0.2 us ramp (function bench,
   schematic, design notes 6.4). To
   calibrate again later, assert rst_n for at least one clock period (50 ns). The
   SAR's Icarus testbench restarts the search after pulses of 5 ns, so the period
   leaves margin over the flip-flops' own minimum pulse width.
4. The SAR enables the comparator, makes six decisions from mid-code, stores the code,
   powers the comparator down and raises cal_done, ten clock cycles after the release
   (487.7 ns at every corner, cal bench).
5. Apply RF once cal_done is high. The code holds until rst_n is asserted again.

The function bench ramps VDD from 0 V in 0.2 us with the LO running, releases rst_n
0.83 us after VDD reaches 90%, and converts 960 MHz after cal_done (function rows in
section 5).

5. Electrical characteristics
=============================

The tables below give every row of the specification and of the project's own at
each corner. Unless a row says otherwise, the figures come from the whole sign-off run
of commit 04ec400 (.ci/run on a fresh clone with an empty HOME). In it the core and
the DAC are simulated from netlists extracted from their layouts, and the bias, the
followers and the comparator from their schematics (marked extracted). A row marked
at tt only is judged there alone. The circuits of that commit are those of commit
b02e769, which changed the core, the bias block and the followers (design notes 6.4).
The 200-seed record of section 6.2 was made at an earlier commit and was not run
again on these circuits.

5.1 Conversion and linearity
----------------------------

Conversion gain is the differential IF amplitude at 45 MHz over the differential
open-circuit amplitude of the RF source at -40 dBm. Input power is the available power
of the 100 Ohm differential source. The IIP3 comes from two tones at 1900 and 1905 MHz
at -36 and -32 dBm a tone, and stands only with an IM3 slope of 3 +- 0.3 dB/dB.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - gain_960, dB (band960)
     - at least 10
     - 14.06
     - 15.15
     - 12.92
     - extracted
   * - gain_1900, dB (band1900)
     - at least 10
     - 13.58
     - 14.64
     - 12.46
     - extracted
   * - gain_2140, dB (band2140)
     - at least 10
     - 13.41
     - 14.46
     - 12.30
     - extracted
   * - gain_1900_drawn, dB (band1900, core configuration)
     - at least 10
     - 13.60
     - 14.65
     - 12.51
     - extracted core, DAC schematic
   * - iip3, dBm (iip3)
     - at least -9
     - -8.89 (slope 2.96)
     - -10.23 (slope 2.99), not met
     - -8.81 (slope 2.77)
     - extracted
   * - iip3_stretch, dBm (iip3)
     - at least -5 (stretch)
     - -8.89
     - -10.23
     - -8.81
     - extracted
   * - noise_figure, dB SSB at 1900 MHz (noise)
     - at most 12 (stretch)
     - 8.24
     - 8.19
     - 8.32
     - extracted, an estimate from .noise

The noise figure is an estimate, because ngspice has no periodic noise analysis. The
noise bench holds the LO in each state by setting vb_lop and vb_lon to vb_lo +- 0.2 V,
takes the input network's noise at the RF frequency, and converts the held-LO result
to SSB by pi^2/4 for commutated white noise.

5.2 Whole IP, power and the common-mode loop
--------------------------------------------

The function bench runs the whole IP with every analog block on transistors and the
SAR in d_cosim: a supply ramp, calibration, then RF at 960 MHz. The power bench holds
reset with the LO running and the RF quiet, so the comparator is down and the logic
idle. Its figures at ss_cold and ff_hot come from separate runs of the same bench
(signoff sim at commit 8dc14dc, extracted), because the row is judged at tt only.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - function_typical, dB (function)
     - at least 10, at tt only
     - 14.06
     -
     -
     - extracted
   * - function_corners, dB (function)
     - at least 10
     - 14.06
     - 15.14
     - 12.92
     - extracted
   * - powerup_offset, mV (function)
     - within +-5
     - 0.0077
     - 0.0085
     - 0.0067
     - extracted
   * - power, mW (power)
     - at most 8, at tt only
     - 5.883
     - 4.36
     - 7.66
     - extracted
   * - loop_stability, degrees (stability)
     - at least 60
     - 64.5
     - 62.0
     - 67.3
     - extracted
   * - loop_startup, ns from a 1 us supply ramp (startup)
     - at most 2000
     - 358.3
     - 417.9
     - 284.7
     - extracted
   * - loop_target, mV (startup)
     - within +-20
     - -1.15
     - -0.75
     - -1.58
     - extracted
   * - settled_1900, mV (band1900)
     - within +-2
     - 0.023
     - 0.094
     - -0.042
     - extracted
   * - loop_startup_fast, ns from a 1 us supply ramp; faster ramps take longer,
       section 4 (startup)
     - at most 500
     - 358.3
     - 417.9
     - 284.7
     - extracted
   * - loop_lo_settle, ns (band1900)
     - at most 250
     - 261.5, not met
     - 285.2, not met
     - 227.5
     - extracted

At tt the IP draws 4.90 mA from 1.2 V. The power bench also prints the quad's source
node V1 (0.302 V with the LO running) and the follower sink's margin over its VDSAT at
the lowest IF level and swing (221 mV at tt, 74 mV at ss_cold and 378 mV at ff_hot).

5.3 Calibration, model and logic
--------------------------------

The cal rows run the whole IP with the SAR in d_cosim and the LO at 960 MHz, RF quiet,
with five fixed mismatch seeds a corner. Section 6 gives the offsets seed by seed.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - offset_trimmed, mV, 5 seeds (cal)
     - at most 5
     - 0.24 to 3.08
     - 0.17 to 3.22
     - 0.17 to 2.89
     - extracted
   * - offset_untrimmed, mV, 5 seeds (cal)
     - at most 24 (stretch)
     - 0.68 to 13.23
     - 0.86 to 12.99
     - 0.67 to 13.18
     - extracted
   * - cal_time, ns, 5 seeds (cal)
     - at most 600
     - 487.7
     - 487.7
     - 487.7
     - extracted
   * - span, mV (dac_span, DAC configuration)
     - at least 24
     - 29.39
     - 29.09
     - 29.01
     - extracted DAC, rest schematic
   * - model_gain, dB (model)
     - at most 0.5
     - 0.056
     - 0.059
     - 0.054
     - model against extracted
   * - model_gain_floor, dB (model)
     - at least 10
     - 13.52
     - 14.58
     - 12.41
     - model
   * - logic_bench, failures (rtl)
     - 0, one run
     - 0
     -
     -
     - model and RTL
   * - logic_reset, unknown outputs (rtl)
     - 0, one run
     - 0
     -
     -
     - RTL in Icarus
   * - flow_routing, violations (flow)
     - 0, one run
     - 0
     -
     -
     - routed layout
   * - flow_setup, ns (flow)
     - at least 0, one run
     - 21.50
     -
     -
     - routed layout, slow and fast
   * - flow_hold, ns (flow)
     - at least 0, one run
     - 0.119
     -
     -
     - routed layout, slow and fast

The logic's rows have no analog corner and run once. model_gain_floor is a row of the
project's own, which holds the model's gain to the specification's 10 dB, so that a
slip in a block whose runs feed the model shows there.

5.4 LO feedthrough at the IF pins
---------------------------------

The LO reaches the IF pins as a differential line at the LO frequency, set by the RF
pair's mismatch that the quad commutates, and as a common-mode line at twice the LO
frequency from the quad's rectified swing. The IF pole at the load nodes and the
next stage's 1 pF filter both. The table below gives the amplitudes at tt with the LO
at 960 MHz, over 96 LO periods from 50 ns after cal_done, in the cal bench's first two
mismatch seeds (doc/figures/calibration_trace.py at commit 8dc14dc, core and DAC
extracted on the merged netlists). The differential line follows each seed's RF-pair
mismatch, 6.2 mV in seed 1 and 18.5 mV in seed 2. A following stage with a low-pass at
the IF removes them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Amplitude (mV)
     - 960 MHz, seed 1
     - 960 MHz, seed 2
     - 1920 MHz, seed 1
     - 1920 MHz, seed 2
   * - if_p
     - 3.19
     - 9.55
     - 8.36
     - 8.14
   * - if_n
     - 3.01
     - 8.93
     - 8.45
     - 8.42
   * - if_p - if_n
     - 6.20
     - 18.48
     - 0.12
     - 0.37

6. Offset calibration
=====================

6.1 Trim range
--------------

Bit k of the code steers 2^k DAC units to out_p when set and to out_n when clear, so a
higher code pulls if_p down. One unit is fixed on out_p through the search and after
it, which moves the whole transfer by half a step. The comparator's q is 1 when its
filtered if_p is above its filtered if_n, and the SAR keeps a trial bit when q is 1,
so the search ends 0 to 1 step with if_p above if_n. The table below gives the
trim range, the shift of the IF offset from mid-code at codes 0 and 63, from the
dac_span bench with the DAC extracted and the other blocks schematic (sign-off run
of commit 04ec400).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Shift from mid-code (mV)
     - tt
     - ss_cold
     - ff_hot
   * - code 0
     - +30.33
     - +30.02
     - +29.94
   * - code 63
     - -29.39
     - -29.09
     - -29.01

6.2 Offset before and after trim
--------------------------------

The offset before trim is the magnitude of the mean of v(if_p) - v(if_n) over 48 LO
periods with the code at mid-scale and reset held, and the offset after trim the same
over 96 LO periods from 50 ns after cal_done, both with the LO at 960 MHz and the RF
quiet. The table below gives both for the five fixed mismatch seeds of each corner,
from the cal bench in the sign-off run of commit 04ec400 (extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - tt, before / after (mV)
     - ss_cold, before / after (mV)
     - ff_hot, before / after (mV)
   * - 1
     - 0.68 / 0.67
     - 0.86 / 0.86
     - 0.67 / 0.67
   * - 2
     - 13.23 / 3.08
     - 12.99 / 3.22
     - 13.18 / 2.89
   * - 3
     - 4.06 / 1.31
     - 3.78 / 1.07
     - 4.06 / 1.32
   * - 4
     - 6.62 / 1.07
     - 6.40 / 1.23
     - 6.61 / 0.98
   * - 5
     - 9.22 / 0.24
     - 9.19 / 0.17
     - 9.17 / 0.17

A merged device takes one mismatch draw for all its fingers, and the draws follow the
devices of the netlist, so these seeds give other samples than those of the runs
before the core changed at commit b02e769. Seed 2 starts near 13 mV and ends 2.9 to
3.2 mV from zero at every corner, more than the one step (under 1 mV) that the search
leaves, which points to a comparator offset of about that size in this draw. Its
comparator was not run alone. Seed 1 starts inside one step and keeps code 32.

The calibration was also run on the model over 200 mismatch seeds at tt (``make
cal200``, record in doc/cal200.rst). Each seed takes the IF offset of each side and the
DAC line from an operating point of the whole IP on the schematic blocks with that
seed's mismatch, LO and RF quiet, and the comparator's offset from a ramp of its
schematic, then calibrates the model with the SAR in d_cosim, the LO at 960 MHz and a
seeded comparator noise of 0.26 mV rms. The table below summarises the record.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 200 seeds, model, tt (mV)
     - Mean
     - Sigma
     - Largest
   * - Offset before trim
     - 7.61
     - 5.78
     - 28.52
   * - Offset after trim
     - 0.81
     - 0.66
     - 3.06

All 200 seeds end within 5 mV and 600 ns in the record's run at commit fd1d5d4, on the
core, bias block and followers before commit b02e769; the record was not run again on
the present circuits. In the
run before, at commit feba306, seed 15 gave no figures, because the comparator's ramp
stopped with a time step too small, and counted as a failure. Why the ramp ran through
this time was not looked into. The offsets before trim are taken with the LO quiet on the
schematic blocks, and are not the same quantity as those of the five transistor seeds
above, which are means with the LO running and the core and DAC extracted.

7. Model
========

The Verilog-A model (model/slamixcal.va, compiled by OpenVAF) holds the analog path
from the RF and LO pins to the IF pins, and the comparator. It is continuous-time
only. The differential IF is

    v_if = gain * (pi/2) * s(lo) * (x - (4/3) x^3 / a_ip3^2)

through one pole, plus the offset of each side and the DAC's line
-dac_step * (code - dac_center), where x is the RF source's open-circuit differential
voltage, s(lo) a smooth sign of the LO, and a_ip3 the open-circuit amplitude of the
IIP3. Each IF pin is the follower linearised at its operating point, a source behind
r_out. The comparator's q follows its low-passed input difference less its offset,
and the SAR samples it on its own clock edge.

The model bench (command bench model) takes every parameter from block runs at the
corner it is given, with the core and DAC extracted and the other blocks schematic.
The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Run
     - tt
   * - gain
     - the core's gain at its load nodes in the whole-IP run at 1900 MHz, times the
       followers' open-circuit gain from their own run with the bias block
     - 15.12 dB at the load nodes, times a loaded follower gain of 0.840
   * - iip3_dbm
     - the core with its bias, the LO held at 17 phases over half a period, a
       differential gate sweep of +-40 mV at each, fitted for a1 and a3 and summed
       over the phases
     - -6.77 dBm
   * - f_pole, r_out, if_level
     - the followers with the bias block, the next stage and the comparator as load
     - 4.05 GHz, 47.1 Ohm, 0.410 V
   * - off_p, off_n, dac_step, dac_center
     - operating points of the whole IP at codes 32, 0 and 63, LO and RF quiet
     - -0.41 and +0.41 mV, 0.826 mV a code, 32.0
   * - comparator offset
     - a ramp of +-4 mV at the IF level into the comparator
     - 0 mV (no mismatch at a corner)

The core's gain is read in the same whole-IP run that gives the transistors' gain at
the IF pins, as the plan's CPU budget asks, so the agreement below checks the
followers' share, the model's conversion and its output stage, and not an independent
prediction of the core. The model's IIP3 is a quasi-static estimate without the
capacitances, so it differs from the two-tone bench's figure: 2.1 and 2.5 dB above it
at tt and ff_hot, and 0.9 dB below it at ss_cold (table below). No linearity record can therefore
come from the model yet, and every IIP3 figure of this datasheet is a two-tone run on
transistors. Its DAC step is taken
with the LO quiet, where the dac_span bench runs with the LO at 960 MHz and reads a
span about 20% wider. The table below compares the model with the transistors at each
corner (model bench in the sign-off run of commit 04ec400, model against the core and
DAC extracted). The transistors' IIP3 is the iip3 bench's in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 1900 MHz, transistors (dB)
     - 13.58
     - 14.64
     - 12.46
   * - Gain at 1900 MHz, model (dB)
     - 13.52
     - 14.58
     - 12.41
   * - gain_error_db
     - 0.056
     - 0.059
     - 0.055
   * - IIP3, transistors (dBm)
     - -8.89
     - -10.23
     - -8.81
   * - IIP3, model (dBm)
     - -6.77
     - -11.12
     - -6.27
   * - Offset at code 32, transistors and model (mV)
     - -0.789
     - -0.776
     - -0.797
   * - Span from mid-code, model, up and down (mV)
     - 25.25, 24.46
     - 24.82, 24.04
     - 25.52, 24.72

8. Calibration logic
====================

The SAR (rtl/slamixcal_cal.sv) runs from VDD on the 20 MHz clock. Its ports are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 20 MHz clock. The comparator decides while clk is low, and the SAR registers
       q on the rising edge and sets the next trial bit on the same edge
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops
   * - cmp
     - input
     - the comparator's q, 1 when the filtered if_p is above the filtered if_n
   * - code[5:0]
     - output
     - DAC code, mid-code 32 after reset. Bit k set steers 2^k units to out_p
   * - cmp_en
     - output
     - comparator enable, high during the six decisions
   * - cal_done
     - output
     - high once the code is stored, until the next reset

A calibration takes two synchroniser cycles, one cycle to enable the comparator, six
decisions and one cycle to store the code, drop cmp_en and raise cal_done, ten cycles
in all. The logic's rows are in section 5.3. The table below gives the rtl bench's
further figures (sign-off run of commit 04ec400, the same as at commits f10009b and
cf12329) and
the flow
bench's slack at each corner (``make flow``, routed layout with the flow's own
parasitics).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - offset sweep, runs (rtl)
     - 281, from -35 to +35 mV in 0.25 mV steps
   * - codes reached, of the 64 aimed at (rtl)
     - 64
   * - comparator noise drawn (rtl)
     - 0.254 mV rms
   * - residual less the comparator offset (rtl)
     - -0.45 to +1.26 mV
   * - latest cal_done after reset release (rtl)
     - 487.64 ns
   * - setup slack, slow and fast corner (flow)
     - 21.501 and 21.801 ns
   * - hold slack, slow and fast corner (flow)
     - 0.282 and 0.119 ns

The rtl bench runs the SAR through d_cosim in ngspice around the OpenVAF-compiled
model of the analog path, with the LO at 960 MHz and the RF quiet, over a sweep of IF
offsets in both signs across and beyond the trim range. The comparator carries its
offset and a seeded trrandom noise sized from a .noise analysis of the comparator, and
a post script checks every final code and residual against the binary search and the
time to cal_done. The reset test runs the SAR's own Icarus testbench, which fails on
any unknown output after reset and while reset is asserted mid-calibration.

The flow bench runs the SAR through the kit's OpenROAD flow (platform ihp-sg13g2) with
a core of 100.80 by 102.06 um in a die of 141.12 by 147.42 um, and times the routed
design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each
loaded alone, with a 5% derate and the flow's extracted parasitics. The SAR takes 78
cells, 16 of them flip-flops. The worst setup path runs from cmp to code[1] at the
slow corner, and the worst hold path between the two synchroniser flip-flops at the
fast corner.

9. Typical curves
=================

The curves below come from the generators in doc/figures, each beside its plot and
its small table of figures (``make plots`` runs them again). Every curve is from
transistor runs with the core and DAC extracted and the other blocks schematic,
except the 200-seed histogram, which is from the model.

9.1 Gain across the bands
-------------------------

The band bench was run at three RF frequencies in each band with the LO 45 MHz below,
at tt and at ff_hot, the corner of lowest gain (doc/figures/gain_bands.py at commit
8dc14dc, 20 ps in every band, on the merged extracted core and DAC). The gain varies
by less than 0.1 dB across each band.

.. figure:: figures/gain_bands.png

   Conversion gain at -40 dBm against RF frequency, tt and ff_hot

9.2 IM3 against input level
---------------------------

The two-tone deck of the iip3 bench was run at five levels a tone from -44 to -28 dBm
at tt (doc/figures/im3_levels.py at commit 8dc14dc, on the merged extracted core and
DAC). The IM3 products rise 11.7 and 11.8 dB for the 4 dB steps from -40 to -32 dBm,
a slope of 2.92 to 2.95, and the lines through the -36 dBm point meet at -8.9 dBm.
From -44 to -40 dBm and from -32 to -28 dBm they rise 11.5 and 11.4 dB.

.. figure:: figures/im3_levels.png

   Wanted and IM3 lines at the IF pins against input level a tone, 1900 and 1905 MHz, tt

9.3 Calibration
---------------

The cal bench was run at tt with its first mismatch seed
(doc/figures/calibration_trace.py at commit 8dc14dc, merged netlists). The curve shows
the code and the IF offset, averaged over the 50 ns before each point, from the reset
release through the six decisions to cal_done. The offset of +0.68 mV at mid-code is
under one step, so every trial pulls if_p under if_n and is cleared, and the search
ends at code 32 with 0.67 mV left.

.. figure:: figures/calibration_trace.png

   Code and IF offset during calibration, LO at 960 MHz, tt, first seed

9.4 Offset over 200 seeds
-------------------------

The histogram of the 200-seed model run is drawn by doc/cal200_record.py beside
it (``make cal200``).

.. figure:: cal200.png

   Offset before and after trim over 200 seeds, model with block offsets, tt

10. Layout
==========

The core and the offset DAC are drawn by short Magic scripts (layout/slamixcal_core.tcl
and layout/slamixcal_dac.tcl) from the kit's device generators, and the other blocks
stay schematic. In the core, the RF pair is one 50-finger device whose 48 active
fingers alternate in pairs about shared drains (A B B A), with a dummy at each end.
The 24 active quad fingers are ordered as a palindrome, common-centroid for its four
devices, with dummies at the ends. Rd is two 28.8 um rsil segments a side and RL two
rppd segments a side, each in common-centroid order with end dummies, and the gate and
sense resistors are matched pairs. The RF drains and the quad sources meet on two
short Metal2 buses between the two transistor rows, and one substrate tie ring holds
both rows. The DAC's 64 unit sinks form an 8 by 8 common-centroid array inside a ring
of dummies, each binary group mirrored about both centre lines, with the half-step
unit at the centre.

Magic's extraction gives every finger an instance of its own. The netlist that is
simulated for each drawn block is that extraction with the parallel fingers of each
device merged into one kit device with m fingers, the junction areas and perimeters of
each node kept, pre_layout=0 kept and the shorted dummies dropped (layout/merge_fingers.py,
rebuilt from the layout on every run). The slamixcal merged extraction record, section 2,
compares the three bands at the three corners on the merged and the unmerged netlists
(commit e06dd66, extracted layouts). The merged runs took 0.41 of the CPU time, and the
gain moved by 0.026 to 0.043 dB at 960 MHz and by at most 0.024 dB at 1900 and 2140 MHz.
The sign-off figures of this datasheet come from the run of commit 04ec400, on the
merged netlists.

The table below gives the sign-off checks of each drawn block in the sign-off run of
commit 04ec400.

.. list-table::
   :header-rows: 1
   :widths: 20 20 14 14 14 18

   * - Block
     - Size (um)
     - Area (um^2)
     - Wiring (fF)
     - DRC
     - LVS
   * - slamixcal_core
     - 157.7 by 129.4
     - 20411
     - 335
     - no violation
     - 22 devices and 12 ports match
   * - slamixcal_dac
     - 121.9 by 61.6
     - 7516
     - 614
     - no violation
     - 32 devices and 11 ports match

The pictures are drawn from the GDS by layout/plot_layout.py (``make layout-plots``).

.. figure:: layout_slamixcal_core.png

   slamixcal_core

.. figure:: layout_slamixcal_dac.png

   slamixcal_dac

11. I/Q pair
============

slamixcal_iq puts two slamixcal mixers, I and Q, on one RF input and one quadrature
LO buffer, slamixcal_lobuf. Each mixer keeps its own bias, DAC, comparator and SAR,
and trims its own offset. The LO buffer takes the LO at the LO frequency through 3 pF
coupling capacitors, splits it into quadrature in a two-stage RC polyphase filter
(poles near 1.05 and 1.85 GHz), and drives each mixer's LO pins through a limiting
CML chain of its own (three stages at 240, 325 and 750 uA, 1.31 mA a path, the second
and output stages on cascoded tails). A PMOS mirror in the buffer
sources 50 uA into each mixer's iref pin. The two SARs run on one clock and reset in
slamixcal_iq_cal (rtl/slamixcal_iq_cal.sv), which raises cal_done once both are done.
The block diagram is shown below.

::

  rf_p/rf_n --+----------------------------------> [slamixcal I] --> ifi_p/ifi_n
              |                                        ^ loi_p/loi_n, iref_i
              |   lo_p/lo_n --> [slamixcal_lobuf: Cc, polyphase, CML I, CML Q, reference split] <-- iref
              |                                        v loq_p/loq_n, iref_q
              +----------------------------------> [slamixcal Q] --> ifq_p/ifq_n
    clk, rst_n --> [slamixcal_iq_cal: two SARs] --> codes, comparator enables, cal_done

The analog top, circuits/slamixcal_iq.spice, adds estimated wire loads at 0.2 fF/um:
60 fF on each RF pin (two 150 um routes), 20 fF on each LO pin of each mixer (100 um,
both routes drawn alike) and 40 fF on each mixer reference (200 um).

11.1 Pins
---------

The pair's pins are listed below. Supply, clock, reset, LO level and IF loads are as
for the single mixer in sections 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V nominal
   * - rf_p, rf_n
     - input
     - RF to both mixers, 100 Ohm differential source
   * - lo_p, lo_n
     - input
     - LO at the LO frequency, 0.8 V p-p differential sine, AC-coupled in the buffer
   * - ifi_p, ifi_n
     - output
     - I path's IF, 1 kOhm and 1 pF on each side
   * - ifq_p, ifq_n
     - output
     - Q path's IF, 1 kOhm and 1 pF on each side
   * - iref
     - input
     - 50 uA reference current drawn from VDD, shared by the buffer and both mixers
   * - clk, rst_n
     - input
     - 20 MHz calibration clock and the reset of both searches
   * - cal_done
     - output
     - high once both trim codes are stored

11.2 LO buffer
--------------

The table below gives the LO buffer's figures at the mixers' LO pins from the lobuf
bench in the sign-off run of commit 04ec400. The buffer is
the schematic, and its loads are the LO ports of two cores from their merged extracted
netlists with the top's wire loads. The quadrature error is the phase of the I LO
against the Q LO less 90 degrees, and the imbalance the I amplitude over the Q
amplitude. The power includes the 50 uA reference and the 100 uA that the buffer
sources into the two mixers.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 16 22 18

   * - Corner
     - LO (MHz)
     - Quadrature error (deg)
     - Imbalance (dB)
     - LO at the pins, I / Q (V p-p)
     - Buffer power (mW)
   * - tt
     - 915
     - -0.185
     - 0.009
     - 0.864 / 0.865
     - 3.43
   * - tt
     - 1855
     - -0.017
     - 0.002
     - 0.818 / 0.818
     - 3.43
   * - tt
     - 2095
     - -0.139
     - 0.026
     - 0.787 / 0.784
     - 3.43
   * - ss_cold
     - 915
     - 0.015
     - -0.001
     - 0.941 / 0.942
     - 3.03
   * - ss_cold
     - 1855
     - -0.134
     - 0.020
     - 0.884 / 0.881
     - 3.00
   * - ss_cold
     - 2095
     - -0.144
     - 0.049
     - 0.845 / 0.837
     - 2.99
   * - ff_hot
     - 915
     - -0.613
     - 0.067
     - 0.801 / 0.802
     - 3.87
   * - ff_hot
     - 1855
     - 0.151
     - -0.036
     - 0.747 / 0.750
     - 3.86
   * - ff_hot
     - 2095
     - 0.060
     - -0.020
     - 0.716 / 0.717
     - 3.86

The rows of the project's own hold the quadrature error within 1 degree, the
imbalance within 0.2 dB, the LO at the pins between 0.7 and 1.0 V p-p and the power
under 4 mW, each at every corner over the three LO frequencies. Every row is met. The
largest quadrature error, -0.61 degrees at 915 MHz at ff_hot, comes from the first two
CML stages, which turn the filter's 1.2 dB of imbalance there into phase while they
compress it (design notes 6.1). With the kit's mismatch, two more rows of the
project's own, lobuf_quad_mismatch and lobuf_imbalance_mismatch, hold the quadrature
error within 2 degrees and the imbalance within 0.3 dB for each of five fixed seeds at
tt. The sign-off run of commit 04ec400 (buffer schematic, cores merged extracted) gave
at most 0.73 degrees (seed 5, 1855 MHz) and 0.098 dB (seed 2, 2095 MHz). The
seed-by-seed record, doc/lobuf_mismatch.rst, is of the buffer before its tails were
cascoded (commit 415c672) and was not run again. At every crossing of 1.08 and 1.32 V
with -20 and 85 C at each process's passives, every row of the buffer holds with the
cores merged extracted: the LO at the pins lies between 0.711 and 0.983 V p-p, the
imbalance within 0.118 dB and the quadrature error within 0.63 degrees (design notes
6.3). With the cores schematic, the crossing record (doc/crossings.rst, commit
56845c7) reads 1.008 V p-p at ss, wcs, 85 C, 1.08 V, over the 1.0 V row, and that miss
stands in the pending list.

11.3 Whole pair
---------------

The iq_function bench runs the whole pair from a supply ramp of 0.2 us with the LO at
2095 MHz, releases rst_n 0.83 us after VDD reaches 90%, lets both SARs calibrate, and
applies 2140 MHz at -40 dBm from 1.7 us. Both cores and DACs are simulated from their
merged extracted netlists, and every other block as its schematic. The gains, phase
error and imbalance come from the 45 MHz tones of the last 200 ns, and the image
rejection is the one that this phase error and imbalance give behind a perfect
90-degree combiner. The offsets are the mean of each IF output over 100 ns from 50 ns
after cal_done, with the LO running and the RF quiet. The bench draws no mismatch, so
these offsets are the residue of a nominal circuit. The trim over mismatch seeds is
that of each mixer alone, in section 6. The table below gives the sign-off run of
commit 04ec400.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Row, figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - iq_function_typical and iq_function_corners, lower of the I and Q gains, dB
     - at least 10
     - 12.800
     - 13.695
     - 11.496
   * - gain of the I and the Q path, dB
     -
     - 12.803 / 12.800
     - 13.695 / 13.695
     - 11.496 / 11.506
   * - iq_phase_error, deg
     - within 2
     - -0.223
     - -0.279
     - -0.020
   * - iq_imbalance, dB
     - within 0.3
     - 0.004
     - 0.000
     - -0.009
   * - iq_image_rejection, dB
     - at least 30
     - 54.2
     - 52.3
     - 65.0
   * - iq_offset_i and iq_offset_q, mV
     - within 5
     - 0.064 / 0.047
     - 0.083 / 0.060
     - 0.044 / 0.033
   * - cal_done after the reset's release, ns
     -
     - 487.66
     - 487.66
     - 487.65
   * - loop start-up after VDD at 90%, I / Q, ns
     -
     - 444.4 / 444.4
     - 471.6 / 471.1
     - 438.2 / 438.2
   * - power of the whole pair in the gain window, mW
     -
     - 15.14
     - 11.54
     - 19.32

The pair's gain at 2140 MHz lies 0.6 to 0.8 dB under the single mixer's band2140
figures (13.41, 14.46 and 12.30 dB in the same run), because the two RF pairs share
the 100 Ohm source, which then sees twice the gate capacitance, and because the LO
comes from the buffer. Both were measured apart on the earlier core at ff, bcs, 85 C,
1.08 V (design notes 6.4). The pair's power is that of two mixers and the buffer,
with the comparators down. The start-up procedure of section 4 holds for the pair,
with cal_done high once both codes are stored.

The pair's own row iq_gain_hot_low holds the lower gain at 2140 MHz to 10 dB at 85 C
and 1.08 V with each corner's process and passives, from the iq_band bench: both
codes held at mid-scale, comparators down, supply up from the start, RF at -40 dBm
and LO at 2095 MHz, gain over the last 200 ns of 700 ns. The sign-off run of commit
04ec400 read 10.48 dB at tt, 11.02 dB at ss with wcs passives and 10.08 dB at ff with
bcs passives. The same bench at every crossing of 1.08 and 1.32 V with -20 and 85 C,
at each process's passives and in each band, reads at least 10.08 dB, at ff, bcs,
85 C, 1.08 V and 2140 MHz, the only point within 0.4 dB of the row
(doc/pair_crossings.rst, commit b02e769, cores and DACs extracted). The pair is
therefore at least 10 dB in every band over the whole supply and temperature range
at the three processes, with 0.08 dB to spare at that point.

The curve below is drawn by doc/figures/iq_outputs.py (``--measure`` and ``--plot``)
from the iq_function run at tt of the sign-off run of commit 04ec400. It shows both
loops' out_cm from the supply ramp through the calibration, and the I and Q outputs
over the last 100 ns, with I leading Q by a quarter of the 45 MHz period.

.. figure:: figures/iq_outputs.png

   out_cm of both mixers from power-up, and the I and Q IF outputs at the end, tt

11.4 Logic of the pair
----------------------

slamixcal_iq_cal holds two slamixcal_cal SARs on one clock and reset and raises
cal_done once both are done. Its d_cosim wrapper has one input and one output vector,
so that one d_cosim instance serves both paths. The results below come from the
sign-off run of commit 04ec400.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Row, figure (bench)
     - Limit
     - Value
   * - iq_logic_bench, failures (iq_logic)
     - at most 0
     - 0
   * - iq_logic_reset, unknown outputs after reset (iq_logic)
     - at most 0
     - 0
   * - iq_flow_routing, router violations (iq_flow)
     - at most 0
     - 0
   * - iq_flow_setup, worst setup slack at the slow and fast corners, ns (iq_flow)
     - at least 0
     - 21.555
   * - iq_flow_hold, worst hold slack at the slow and fast corners, ns (iq_flow)
     - at least 0
     - 0.116

The iq_logic bench runs both SARs in ngspice around two Verilog-A models of the
analog path, 36 runs with different I and Q offsets that aim at 57 codes over both
paths and reach 50 of them, and then the pair's Icarus testbench, which also holds one
search a clock cycle behind the other. The flow places and routes 152 cells. Synthesis
merges the two SARs' reset synchronisers, so in the routed netlist both searches start
on the same clock edge (design notes 5.6 and 5.7).

11.5 Planted faults of the pair
-------------------------------

The pair's configuration plants two faults, and the sign-off run of commit 04ec400
caught both. lobuf_q_from_i feeds the Q chain from the polyphase filter's I outputs,
the slip of copying the I chain's line, and lobuf_quad_error reads -90 degrees at every
corner. iq_done_either raises cal_done when either search is done, and the pair's
testbench counts 587 failures under iq_logic_bench.

12. Open items
==============

The items below are not met or not built, and stand in signoff/pending, which the
sign-off prints.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - iip3 at ss_cold
     - -10.23 dBm against the specification's -9 dBm, with the core and DAC
       extracted. The row is judged at the three sign-off corners, and holds at tt
       (-8.89 dBm) and ff_hot (-8.81 dBm). IIP3 is also under -9 dBm at -20 C at
       every process and supply, at tt at 85 C, and at ss, wcs, 85 C, 1.08 V (-9.16
       to -11.88 dBm, iip3 bench at the crossings of 1.08 and 1.32 V with -20 and 85
       C, core and DAC extracted, design notes 6.4). Of the points run it holds only
       at tt, 27 C, 1.2 V and at ff, bcs, 85 C, and at ss, wcs, 85 C, 1.32 V the
       IM3 slope of 2.62 gives no intercept. At the two-tone peak the quad's current
       nearly vanishes, so the load drop bounds the output intercept, and IIP3 rises
       only where the gain falls, which the pair's 2140 MHz gain at ff, bcs, 85 C,
       1.08 V (0.08 dB over 10 dB) does not allow (design notes 2.3, 2.7 and 6.4)
   * - loop_lo_settle at tt and ss_cold
     - out_cm settles 261.5 and 285.2 ns after the LO's start against the project's
       own 250 ns. Every faster loop that was tried on the core before commit b02e769
       raised the loop's gain at the two tones' 5 MHz beat and cost IIP3 (design
       notes 1.6)
   * - misses of the crossing record
     - the schematic crossing record (doc/crossings.rst, commit 56845c7) misses the
       project's own 500 ns start-up row at ss and ff with wcs passives, 85 C, 1.08 V
       (579 and 611 ns after a 1 us ramp), and the buffer's 1.0 V p-p row at the
       first (1.008 V p-p, 0.983 V with the cores extracted). The specification's
       2 us start-up row holds there, and section 4 gives the reset that covers it
   * - CPU time of the sign-off run
     - the clean-clone sign-off run of commit 04ec400 took 369.5 CPU-minutes (6.16
       CPU-hours) and 56.5 minutes on eight cores, over the 3.5 CPU-hours that a
       2-core machine finishes in CI's 120 minutes and the aim of 2.5 (README,
       section 2)
   * - follower_sink_wide, follower_gate_copied
     - two planted follower slips that model_gain_floor does not catch (design notes
       5.3). The fault bias_reference_short is caught by that row
   * - slamixcal_lobuf, slamixcal_bias, slamixcal_ifbuf, slamixcal_comp
     - not drawn: each is a schematic with no layout script and no configuration of
       its own, so its locked row with the block extracted (gain_iq_drawn,
       loop_stability_drawn, gain_960_ifbuf_drawn, offset_comp_drawn) is not run

