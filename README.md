# slamixcal

slamixcal is a double-balanced down-conversion mixer on IHP SG13G2 for a GSM, DECT
and UMTS receiver. It converts 960, 1900 and 2140 MHz to an IF of 45 MHz. A
pseudo-differential NMOS RF pair drives an NMOS switching quad into rppd loads, and
rsil bleed resistors from VDD inject about three quarters of each RF transistor's current
into the quad's sources (charge injection). Source followers drive the IF pins. At
start-up a SAR trims the IF offset with a 6-bit current-steering DAC on the load
nodes, decided by a StrongARM comparator behind an RC low-pass, then powers the
comparator down and raises cal_done.

The block diagram is shown below.

```
 rf_p/rf_n --Cc--+--Rb-- vb_rf          VDD ---+--------+---- VDD
                 |                             RL       RL
            [RF pair] <- Rd (rsil) <- VDD      |        |
                 |  V1                 out_p --+--Rs-+--+-- out_n --> [followers] --> if_p/if_n
            [quad] <--Cc-- lo_p/lo_n            \____|_/                     |
                 ^  vb_lop, vb_lon             out_cm|  [DAC] <-- code[5:0]   v
 iref --> [bias: mirrors, replica, CM loop] <--------+          [RC, comparator] --> q
             -> vb_rf vb_lo vb_fol vb_dac            clk, rst_n --> [SAR] --> code, cmp_en, cal_done
```

The main results at the three sign-off corners are given below. tt is 1.2 V and 27 C,
ss_cold is ss at 1.08 V and -20 C with wcs passives, and ff_hot is ff at 1.32 V and 85
C with bcs passives. Every figure comes from the clean-clone sign-off run of commit
7edecf7 (section 2) and is extracted: the core and the DAC are simulated from their
merged extracted netlists and the other blocks from their schematics. The limits on the
loop's start-up and its settling after the LO's start are the project's own, and the
noise figure is a stretch row of the specification.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain at 960 MHz, dB (band960) | at least 10 | 13.67 | 14.81 | 12.59 |
| Conversion gain at 1900 MHz, dB (band1900) | at least 10 | 12.90 | 14.00 | 11.85 |
| Conversion gain at 2140 MHz, dB (band2140) | at least 10 | 12.66 | 13.75 | 11.62 |
| IIP3 at 1900 MHz, dBm (iip3; judged at these three corners, and also under -9 at -20 C at every process, at tt at 85 C and at ss, 85 C, 1.08 V) | at least -9 | -8.20 | -10.18, not met | -7.57 |
| Whole IP after its own calibration, dB (function) | at least 10 | 13.67 | 14.81 | 12.59 |
| IF offset after trim, largest of five seeds, mV (cal) | at most 5 | 2.82 | 2.70 | 2.76 |
| cal_done after the reset's release, ns (cal) | at most 600 | 487.7 | 487.7 | 487.7 |
| Power with the comparator down, mW (power) | at most 8, at tt | 4.74 | | |
| Model gain against the transistors, dB (model) | at most 0.5 | 0.040 | 0.033 | 0.043 |
| Phase margin of the common-mode loop, degrees (stability) | at least 60 | 66.7 | 64.4 | 69.1 |
| Loop start-up after a 1 us supply ramp, ns (startup; faster ramps take longer, 0.53 us at ss_cold from 0.2 us) | at most 500 | 317 | 367 | 314 |
| Loop settling after the LO's start, ns (band1900) | at most 250 | 285.7, not met | 320.2, not met | 170.9 |
| SSB noise figure at 1900 MHz, dB, an estimate from .noise (noise) | at most 12, stretch | 8.40 | 8.32 | 8.46 |

The I/Q pair's main results are given below, from the same run, with both cores and
DACs extracted (merged) and the LO buffer and the other blocks schematic. The run of
the pair's configuration at commit 459ebcb, which the datasheet cites, gave the same
figures. The quadrature and power limits of the LO
buffer are the project's own.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Whole pair after both calibrations, lower of the I and Q gains at 2140 MHz, dB (iq_function) | at least 10 | 11.43 | 12.20 | 10.39 |
| Phase error of the IF outputs, degrees (iq_function) | within 2 | -0.17 | -0.01 | 0.17 |
| Gain imbalance of the IF outputs, I over Q, dB (iq_function) | within 0.3 | 0.012 | -0.006 | -0.015 |
| Image rejection behind a perfect combiner, dB (iq_function) | at least 30 | 55.5 | 69.6 | 55.3 |
| IF offset after trim, I / Q, mV, no mismatch drawn (iq_function) | at most 5 | 0.084 / 0.055 | 0.104 / 0.068 | 0.061 / 0.041 |
| Power of the whole pair, mW (iq_function) | | 12.6 | 9.6 | 16.2 |
| LO quadrature error at the mixers, worst of three LO frequencies, degrees (lobuf) | within 1 | -0.23 | -0.18 | -0.73 |
| LO amplitude imbalance at the mixers, worst of three LO frequencies, dB (lobuf) | within 0.2 | 0.059 | 0.089 | 0.094 |
| LO at the mixers' pins, lowest, V p-p (lobuf) | at least 0.7 | 0.781 | 0.772 | 0.743 |
| LO at the mixers' pins, highest, V p-p (lobuf) | at most 1.0 | 0.945 | 0.938 | 0.914 |
| LO quadrature error with mismatch, worst of five seeds, degrees (lobuf) | within 2, at tt | -1.29 | | |
| LO amplitude imbalance with mismatch, worst of five seeds, dB (lobuf) | within 0.3, at tt | 0.150 | | |
| LO buffer power, mW (lobuf) | at most 4 | 3.30 | 2.67 | 3.93 |

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the
start-up procedure, every row at every corner with the run that made it, the trim
range, the offsets before and after trim, the model, the logic's results, the main
curves and the layout.

## 1. Running

Two commands set up a fresh machine and run the main job, then the tests and the
sign-off:

    make gain cal
    make test

`make gain` runs the three bands and `make cal` the calibration, both at typical.
`make test` runs pytest, draws the core and the DAC with Magic (`make layout`, GDS in
build/layout), builds their extracted netlists with the parallel fingers of each device
merged into one instance (`make merged`, netlists in build/merged), and then runs
`signoff run` on each of the four configurations, which simulate those netlists:
signoff/slamixcal.toml (every row of the IP, the drawn blocks extracted),
signoff/slamixcal_core.toml and signoff/slamixcal_dac.toml (DRC, LVS and the one row
of each drawn block), and signoff/slamixcal_iq.toml (the I/Q pair, its LO buffer and
its logic). The four runs go side by side, each into build/logs/NAME.log, and the
logs are printed once all have ended. The target fails if any of the four fails. Both install the
Python packages that the measurements import (numpy, scipy, pytest, matplotlib) into
build/venv, compile the SAR and the pair's two SARs for d_cosim with Icarus, and compile the Verilog-A model
with OpenVAF (`make model`). ngspice, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout,
Yosys, OpenROAD with the kit's OpenROAD flow scripts in FLOW_HOME, and the IHP SG13G2
kit under PDK_ROOT are taken from the machine.

The targets below run outside CI and make the records and pictures in doc/. Each
record names the commit that it ran at.

| Target | Record |
|---|---|
| `make crossings` | each block's shortest bench at six crossings of process, passives, temperature and supply (doc/crossings.rst) |
| `make crossings-drawn` | the core's two gain benches at the crossings with the core and DAC extracted (doc/crossings_drawn.rst) |
| `make pair-crossings` | the I/Q pair's iq_band bench in each band at every crossing of 1.08 and 1.32 V with -20 and 85 C at tt, ss (wcs) and ff (bcs), cores and DACs extracted (doc/pair_crossings.rst) |
| `make merged-record` | the three bands at the three corners on the merged and the unmerged extracted netlists, with their CPU time (doc/merged_extraction.rst) |
| `make clock-phase` | the calibration at tt with the clock delayed in four steps across one LO period, five seeds (doc/clock_phase.rst) |
| `make cal200` | the calibration of the model and the SAR over 200 mismatch seeds (doc/cal200.rst) |
| `make lobuf-mismatch` | the LO buffer over the five mismatch seeds of its sign-off rows at tt, seed by seed (doc/lobuf_mismatch.rst) |
| `make budget` | the gain budget of the schematic core at the three corners and at ff, bcs, 85 C, 1.08 V |
| `make flow` | the SAR through the kit's OpenROAD flow into build/flow (`python3 benches/flow.py --design slamixcal_iq_cal build/flow_iq` runs the pair's logic) |
| `make plots` | the datasheet's curves, from their generators in doc/figures |
| `make layout-plots` | the layout pictures in doc/ |

`signoff` is a tool that this project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed stands in signoff/pending, which CI prints.

## 2. Sign-off record

The sign-off runs every bench at tt, ss_cold and ff_hot, with the cores and the DACs
simulated from their merged extracted netlists, the cal rows with five mismatch seeds
at each corner, and the rtl, iq_logic and flow benches once. The datasheet gives every
figure. The whole run of `.ci/run` on a fresh clone of commit 7edecf7, with an empty
HOME and nothing else running, ended as listed below, and `make test` ended without a
failing step (exit 0).

| Configuration | Verdict | Items |
|---|---|---|
| signoff/slamixcal.toml | SIGNOFF OPEN | spec 21 of 23 met (iip3 at ss_cold and loop_lo_settle at tt and ss_cold on the pending list); faults 3 of 5 caught (two listed misses) |
| signoff/slamixcal_core.toml | SIGNOFF PASS | DRC, LVS, extraction, gain_1900_drawn (12.92, 14.02 and 11.89 dB), both layout faults caught |
| signoff/slamixcal_dac.toml | SIGNOFF PASS | DRC, LVS, extraction, span (29.66, 29.30 and 29.28 mV) |
| signoff/slamixcal_iq.toml | SIGNOFF PASS | spec 19 of 19 met (the LO buffer's two mismatch rows over five seeds at tt among them), both faults caught |

The caught faults were the bias block's error amplifier inputs swapped (loop_target,
-847 to 350 mV against +-20 mV), the loop's reference resistor drawn a tenth of its
length (model_gain_floor, 7.82 dB at ff_hot against 10 dB), the SAR keeping its trial
bit on the wrong comparator level (logic_bench, 8825 failures), in the core's layout a
missing tie and the LO gates of one quad pair crossed (LVS), the LO buffer's Q chain
fed from the polyphase filter's I outputs (lobuf_quad_error, -90 degrees at every
corner), and the pair's cal_done raised when either search is done (iq_logic_bench,
587 failures). The follower sinks drawn ten times too wide and the second follower's
gate left on in_p are not caught, and stand in signoff/pending as listed misses (design
notes 5.3).

The four configurations ran side by side. The run took 21.5 minutes of wall time and
136.3 CPU-minutes of user time (2.27 CPU-hours; 7.0 minutes of system time besides),
by the shell's `time`, on the machine's eight cores (AMD EPYC, one thread a core),
against the 3.5 CPU-hours that a 2-core machine can finish in the 120 minutes that CI
allows. At that rate a 2-core machine needs about 70 minutes. The run
of commit 11fbf7d, with the same benches less the five mismatch runs of the LO buffer,
took 178.3 CPU-minutes and 27.5 minutes on the eight cores of an earlier session's
machine, and the span of every bench that ran more than a minute was 23 to 41% longer
there, so the fall comes from the machine and not from the work. This run meets the
aim of 2.5 CPU-hours by 9%, and the same work less five short runs missed it by 19%
on the earlier machine, so the aim stays in signoff/pending. The run of commit f10009b, before
the merged netlists, took 337.4 CPU-minutes and 59.9 minutes.

The table below gives the span of each bench and fault, summed over its runs from the
file times of the run folders (`python3 benches/cpu_record.py build/signoff/NAME`).
Every ngspice run has one thread, but with the four configurations side by side the
load average stood near eleven on the eight cores, so a span can exceed its run's CPU
time. The spans add to 217.8 minutes against the 136.3 CPU-minutes of user time, and
they rank the benches rather than measure them.

| Configuration | Bench or fault | Runs | Span, minutes |
|---|---|---|---|
| slamixcal | iip3 | 3 | 31.4 |
| slamixcal | cal | 15 | 23.8 |
| slamixcal | band1900 | 3 | 10.8 |
| slamixcal | band2140 | 3 | 10.4 |
| slamixcal | function | 3 | 9.6 |
| slamixcal | band960 | 3 | 8.4 |
| slamixcal | follower_sink_wide (fault) | 3 | 7.0 |
| slamixcal | follower_gate_copied (fault) | 3 | 6.8 |
| slamixcal | bias_reference_short (fault) | 3 | 5.7 |
| slamixcal | model | 3 | 5.4 |
| slamixcal | rtl | 1 | 2.4 |
| slamixcal | sar_keep_rule (fault) | 1 | 2.3 |
| slamixcal | flow | 1 | 1.0 |
| slamixcal | power | 1 | 0.9 |
| slamixcal | bias_inputs_swapped (fault) | 3 | 0.3 |
| slamixcal | startup | 3 | 0.2 |
| slamixcal | noise | 3 | 0.1 |
| slamixcal | stability | 3 | 0.1 |
| slamixcal_core | band1900 | 3 | 10.6 |
| slamixcal_core | core_lo_crossed (fault) | 1 | 0.0 |
| slamixcal_core | core_missing_tie (fault) | 1 | 0.0 |
| slamixcal_dac | dac_span | 3 | 9.1 |
| slamixcal_iq | iq_function | 3 | 54.9 |
| slamixcal_iq | lobuf | 8 | 12.2 |
| slamixcal_iq | iq_flow | 1 | 1.8 |
| slamixcal_iq | lobuf_q_from_i (fault) | 3 | 1.2 |
| slamixcal_iq | iq_logic | 1 | 0.6 |
| slamixcal_iq | iq_done_either (fault) | 1 | 0.5 |

Single runs at tt through signoff sim gave iq_function 19.8 minutes of span, the cal
bench's five seeds 7.5 CPU-minutes and function 3.1 minutes (design notes 3.12).

## 3. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit for each block, the analog top slamixcal, the quadrature LO buffer and the I/Q pair's top slamixcal_iq |
| model/ | the Verilog-A model of the analog path and the comparator |
| rtl/ | the SAR and the pair's calibration logic in SystemVerilog, their d_cosim wrappers and their Icarus testbenches |
| benches/ | ngspice decks of the sign-off rows, their post scripts, the model, rtl and flow commands, and block benches |
| mixer_measure/ | the Python package that reads rawfiles, computes tones, gain and IIP3, and runs the model's block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest of the measurements, the post scripts, the flow script and the SAR, and the planted faults |
| layout/ | Magic scripts of the drawn blocks and the picture script |
| doc/ | the datasheet and its curves, design notes, the design review record, the run records, layout pictures |
