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
04ec400 (section 2) and is extracted: the core and the DAC are simulated from their
merged extracted netlists and the other blocks from their schematics. The limits on the
loop's start-up and its settling after the LO's start are the project's own, and the
noise figure is a stretch row of the specification.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain at 960 MHz, dB (band960) | at least 10 | 14.06 | 15.15 | 12.92 |
| Conversion gain at 1900 MHz, dB (band1900) | at least 10 | 13.58 | 14.64 | 12.46 |
| Conversion gain at 2140 MHz, dB (band2140) | at least 10 | 13.41 | 14.46 | 12.30 |
| IIP3 at 1900 MHz, dBm (iip3; judged at these three corners, and also under -9 at -20 C at every process, at tt at 85 C and at ss, 85 C, 1.08 V) | at least -9 | -8.89 | -10.23, not met | -8.81 |
| Whole IP after its own calibration, dB (function) | at least 10 | 14.06 | 15.14 | 12.92 |
| IF offset after trim, largest of five seeds, mV (cal) | at most 5 | 3.08 | 3.22 | 2.89 |
| cal_done after the reset's release, ns (cal) | at most 600 | 487.7 | 487.7 | 487.7 |
| Power with the comparator down, mW (power) | at most 8, at tt | 5.88 | | |
| Model gain against the transistors, dB (model) | at most 0.5 | 0.056 | 0.059 | 0.055 |
| Phase margin of the common-mode loop, degrees (stability) | at least 60 | 64.5 | 62.0 | 67.3 |
| Loop start-up after a 1 us supply ramp, ns (startup; faster ramps take longer, 0.53 us at ss_cold from 0.2 us) | at most 500 | 358 | 418 | 285 |
| Loop settling after the LO's start, ns (band1900) | at most 250 | 261.5, not met | 285.2, not met | 227.5 |
| SSB noise figure at 1900 MHz, dB, an estimate from .noise (noise) | at most 12, stretch | 8.24 | 8.19 | 8.32 |

The I/Q pair's main results are given below, from the same run, with both cores and
DACs extracted (merged) and the LO buffer and the other blocks schematic. The
quadrature and power limits of the LO buffer and the pair's gain at 85 C and 1.08 V
are the project's own.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Whole pair after both calibrations, lower of the I and Q gains at 2140 MHz, dB (iq_function) | at least 10 | 12.80 | 13.70 | 11.50 |
| Lower of the I and Q gains at 2140 MHz at 85 C and 1.08 V, each corner's process and passives, codes at mid-scale, dB (iq_band) | at least 10 | 10.48 | 11.02 | 10.08 |
| Phase error of the IF outputs, degrees (iq_function) | within 2 | -0.22 | -0.28 | -0.02 |
| Gain imbalance of the IF outputs, I over Q, dB (iq_function) | within 0.3 | 0.004 | 0.000 | -0.009 |
| Image rejection behind a perfect combiner, dB (iq_function) | at least 30 | 54.2 | 52.3 | 65.0 |
| IF offset after trim, I / Q, mV, no mismatch drawn (iq_function) | at most 5 | 0.064 / 0.047 | 0.083 / 0.060 | 0.044 / 0.033 |
| Power of the whole pair, mW (iq_function) | | 15.1 | 11.5 | 19.3 |
| LO quadrature error at the mixers, worst of three LO frequencies, degrees (lobuf) | within 1 | -0.19 | -0.14 | -0.61 |
| LO amplitude imbalance at the mixers, worst of three LO frequencies, dB (lobuf) | within 0.2 | 0.026 | 0.049 | 0.067 |
| LO at the mixers' pins, lowest, V p-p (lobuf) | at least 0.7 | 0.784 | 0.837 | 0.716 |
| LO at the mixers' pins, highest, V p-p (lobuf) | at most 1.0 | 0.865 | 0.942 | 0.802 |
| LO quadrature error with mismatch, worst of five seeds, degrees (lobuf) | within 2, at tt | 0.73 | | |
| LO amplitude imbalance with mismatch, worst of five seeds, dB (lobuf) | within 0.3, at tt | 0.098 | | |
| LO buffer power, mW (lobuf) | at most 4 | 3.43 | 3.03 | 3.87 |

The pair's lower gain in each band is at least 10.08 dB at every crossing of 1.08 and
1.32 V with -20 and 85 C at tt, ss (wcs passives) and ff (bcs passives), cores and
DACs extracted (`make pair-crossings`, doc/pair_crossings.rst, commit b02e769).

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the
start-up procedure, every row at every corner with the run that made it, the trim
range, the offsets before and after trim, the model, the logic's results, the main
curves and the layout.

## 1. Running

Two commands set up a fresh machine and run the main job, then the tests and the
sign-off:

    make gain cal
    make test

`make gain` runs the three bands and `make cal` the calibration, both at typical, on
benches/main.toml: the sign-off's cells, netlists and decks with the specification's
rows alone, since the project's own loop_lo_settle, judged by the sign-off on the same
band1900 run, stands in the pending list at tt.
`make test` runs pytest, draws the core and the DAC with Magic (`make layout`, GDS in
build/layout), builds their extracted netlists with the parallel fingers of each device
merged into one instance (`make merged`, netlists in build/merged), and then runs
`signoff run` on each of the four configurations, which simulate those netlists:
signoff/slamixcal.toml (every row of the IP, the drawn blocks extracted),
signoff/slamixcal_core.toml and signoff/slamixcal_dac.toml (DRC, LVS and the one row
of each drawn block), and signoff/slamixcal_iq.toml (the I/Q pair, its LO buffer and
its logic). The runs go in two lanes side by side, each lane with half the machine's
cores, so that no more simulations run at once than there are cores: the pair's
configuration in one, and the IP's, the core's and the DAC's in turn in the other.
Each writes build/logs/NAME.log, and the logs are printed once both lanes have ended.
The target fails if any of the four fails. Both install the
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
at each corner, the pair's iq_band bench at 85 C and 1.08 V with each corner's process
and passives, and the rtl, iq_logic and flow benches once. The datasheet gives every
figure. The whole run of `.ci/run` on a fresh clone of commit 04ec400, with an empty
HOME, ended as listed below, and `make test` ended without a failing step (exit 0).

| Configuration | Verdict | Items |
|---|---|---|
| signoff/slamixcal.toml | SIGNOFF OPEN | spec 21 of 23 met (iip3 at ss_cold and loop_lo_settle at tt and ss_cold on the pending list); faults 3 of 5 caught (two listed misses) |
| signoff/slamixcal_core.toml | SIGNOFF PASS | DRC, LVS, extraction, gain_1900_drawn (13.60, 14.65 and 12.51 dB), both layout faults caught |
| signoff/slamixcal_dac.toml | SIGNOFF PASS | DRC, LVS, extraction, span (29.39, 29.09 and 29.01 mV) |
| signoff/slamixcal_iq.toml | SIGNOFF PASS | spec 20 of 20 met (the LO buffer's two mismatch rows over five seeds at tt and iq_gain_hot_low among them), both faults caught |

The caught faults were the bias block's error amplifier inputs swapped (loop_target,
-805 to 387 mV against +-20 mV), the loop's reference resistor drawn a tenth of its
length (model_gain_floor, 8.59 dB at ff_hot against 10 dB), the SAR keeping its trial
bit on the wrong comparator level (logic_bench, 8825 failures), in the core's layout a
missing tie and the LO gates of one quad pair crossed (LVS), the LO buffer's Q chain
fed from the polyphase filter's I outputs (lobuf_quad_error, -90 degrees at every
corner), and the pair's cal_done raised when either search is done (iq_logic_bench,
587 failures). The follower sinks drawn ten times too wide and the second follower's
gate left on in_p are not caught, and stand in signoff/pending as listed misses (design
notes 5.3).

The configurations ran in the two lanes of `make test`, four jobs each, on the
machine's eight cores (AMD EPYC, one thread a core). The run took 56.5 minutes of wall
time and 369.5 CPU-minutes of user time (6.16 CPU-hours; 9.3 minutes of system time
besides), by GNU time around `.ci/run`. During it up to three simulations of other
work ran beside it, which the figure does not include but which shared the cores. The
run is 2.66 CPU-hours over the 3.5 CPU-hours that a 2-core machine can finish in the
120 minutes that CI allows, so on such a machine it would not finish in time; this
stands in signoff/pending (ci_cpu_time).

The clean-clone run of commit 7edecf7 took 136.3 CPU-minutes on an earlier session's
machine. On this machine single runs at tt of band2140, function and iip3 took 177,
285 and 832 s of user time on the circuits of commit 04ec400, and 177, 288 and 848 s on
those of commit cfaa2aa, before the repair of the pair's gain, so the circuits did not
make the single mixer's runs slower; the function bench took 3.1 minutes on the
earlier machine. The pair's runs did grow: the first 400 ns of iq_function took 396 s
against 354 s on the circuits of commit cfaa2aa (the LO buffer's cascoded tails), and
the iq_band bench is new.

The table below gives the span of each bench and fault, summed over its runs from the
file times of the run folders (`python3 benches/cpu_record.py build/signoff/NAME`).
Every ngspice run has one thread, and no more of the run's own simulations went at
once than there were cores, but other work shared the cores for part of the run: the
spans add to 431 minutes against the 369.5 CPU-minutes of user time, so they rank the
benches rather than measure them.

| Configuration | Bench or fault | Runs | Span, minutes |
|---|---|---|---|
| slamixcal | iip3 | 3 | 58.2 |
| slamixcal | cal | 15 | 43.2 |
| slamixcal | function | 3 | 15.9 |
| slamixcal | follower_gate_copied (fault) | 3 | 14.4 |
| slamixcal | follower_sink_wide (fault) | 3 | 14.3 |
| slamixcal | bias_reference_short (fault) | 3 | 12.3 |
| slamixcal | band2140 | 3 | 10.2 |
| slamixcal | band1900 | 3 | 8.3 |
| slamixcal | model | 3 | 8.1 |
| slamixcal | band960 | 3 | 6.0 |
| slamixcal | sar_keep_rule (fault) | 1 | 4.3 |
| slamixcal | rtl | 1 | 2.9 |
| slamixcal | flow | 1 | 1.4 |
| slamixcal | power | 1 | 1.3 |
| slamixcal | bias_inputs_swapped (fault) | 3 | 0.5 |
| slamixcal | startup | 3 | 0.3 |
| slamixcal | noise | 3 | 0.2 |
| slamixcal | stability | 3 | 0.1 |
| slamixcal_core | band1900 | 3 | 7.6 |
| slamixcal_core | core_lo_crossed (fault) | 1 | 0.0 |
| slamixcal_core | core_missing_tie (fault) | 1 | 0.0 |
| slamixcal_dac | dac_span | 3 | 6.1 |
| slamixcal_iq | iq_function | 3 | 152.7 |
| slamixcal_iq | iq_band | 3 | 49.9 |
| slamixcal_iq | lobuf | 8 | 8.2 |
| slamixcal_iq | lobuf_q_from_i (fault) | 3 | 2.4 |
| slamixcal_iq | iq_flow | 1 | 1.2 |
| slamixcal_iq | iq_logic | 1 | 0.7 |
| slamixcal_iq | iq_done_either (fault) | 1 | 0.4 |

## 3. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit for each block, the analog top slamixcal, the quadrature LO buffer and the I/Q pair's top slamixcal_iq |
| model/ | the Verilog-A model of the analog path and the comparator |
| rtl/ | the SAR and the pair's calibration logic in SystemVerilog, their d_cosim wrappers and their Icarus testbenches |
| benches/ | ngspice decks of the sign-off rows, their post scripts, the model, rtl and flow commands, block benches, and the configurations of the main runs (main.toml), the budget and the crossing records |
| mixer_measure/ | the Python package that reads rawfiles, computes tones, gain and IIP3, and runs the model's block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest of the measurements, the post scripts, the flow script and the SAR, and the planted faults |
| layout/ | Magic scripts of the drawn blocks and the picture script |
| doc/ | the datasheet and its curves, design notes, the design review record, the run records, layout pictures |
