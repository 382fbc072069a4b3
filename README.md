# slamixcal

slamixcal is a double-balanced down-conversion mixer on IHP SG13G2 for a GSM, DECT
and UMTS receiver. It converts 960, 1900 and 2140 MHz to an IF of 45 MHz. A
pseudo-differential NMOS RF pair drives an NMOS switching quad into rppd loads, and
rsil bleed resistors from VDD inject about two thirds of each RF transistor's current
into the quad's sources (charge injection). Source followers drive the IF pins. At
start-up a SAR trims the IF offset with a 6-bit current-steering DAC on the load
nodes, decided by a StrongARM comparator behind an RC low-pass, then powers the
comparator down and raises cal_done.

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
`signoff run` on each of the three configurations, which simulate those netlists:
signoff/slamixcal.toml (every row of the IP, the drawn blocks extracted),
signoff/slamixcal_core.toml and signoff/slamixcal_dac.toml (DRC, LVS and the one row
of each drawn block). The target fails if any of the three fails. Both install the
Python packages that the measurements import (numpy, scipy, pytest, matplotlib) into
build/venv, compile the SAR for d_cosim with Icarus, and compile the Verilog-A model
with OpenVAF (`make model`). ngspice, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout,
Yosys, OpenROAD with the kit's OpenROAD flow scripts in FLOW_HOME, and the IHP SG13G2
kit under PDK_ROOT are taken from the machine.

The targets below run outside CI and make the records and pictures in doc/. Each
record names the commit that it ran at.

| Target | Record |
|---|---|
| `make crossings` | each block's shortest bench at six crossings of process, passives, temperature and supply (doc/crossings.rst) |
| `make crossings-drawn` | the core's two gain benches at the crossings with the core and DAC extracted (doc/crossings_drawn.rst) |
| `make merged-record` | the three bands at the three corners on the merged and the unmerged extracted netlists, with their CPU time (doc/merged_extraction.rst) |
| `make clock-phase` | the calibration at tt with the clock delayed in four steps across one LO period, five seeds (doc/clock_phase.rst) |
| `make cal200` | the calibration of the model and the SAR over 200 mismatch seeds (doc/cal200.rst) |
| `make budget` | the gain budget of the schematic core at the three corners and at ff, bcs, 85 C, 1.08 V |
| `make flow` | the SAR through the kit's OpenROAD flow into build/flow |
| `make plots` | the datasheet's curves, from their generators in doc/figures |
| `make layout-plots` | the layout pictures in doc/ |

`signoff` is a tool that this project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed stands in signoff/pending, which CI prints.

## 2. Sign-off record

The sign-off runs every bench at tt, ss_cold (ss, 1.08 V, -20 C, wcs passives) and
ff_hot (ff, 1.32 V, 85 C, bcs passives), with the core and the DAC extracted from
their layouts, the cal rows with five mismatch seeds at each corner, and the rtl and
flow benches once. The datasheet gives every figure. The whole run of `.ci/run` on a
fresh clone of commit f10009b, with an empty HOME and nothing else running, ended as
listed below, and `make test` ended without a failing step.

| Configuration | Verdict | Items |
|---|---|---|
| signoff/slamixcal.toml | SIGNOFF OPEN | spec 20 of 21 met (iip3 at ss_cold on the pending list); faults 3 of 5 caught (two listed misses) |
| signoff/slamixcal_core.toml | SIGNOFF PASS | DRC, LVS, extraction, gain_1900_drawn, both layout faults caught |
| signoff/slamixcal_dac.toml | SIGNOFF PASS | DRC, LVS, extraction, span |

The caught faults were the bias block's error amplifier inputs swapped (loop_target,
337 to 358 mV against +-20 mV), the loop's reference resistor drawn a tenth of its
length (model_gain_floor, 9.18 dB at tt and 7.82 dB at ff_hot against 10 dB), the SAR
keeping its trial bit on the wrong comparator level (logic_bench, 8825 failures), and
in the core's layout a missing tie and the LO gates of one quad pair crossed (LVS).
The follower sinks drawn ten times too wide and the second follower's gate left on
in_p are not caught, and stand in signoff/pending as listed misses (design notes 5.3).

The run took 59.9 minutes of wall time and 337.4 CPU-minutes of user time (5.6
CPU-hours), by the shell's `time`, on the machine's eight cores. That is over the 2.5
CPU-hours aimed at, an aim that stands in signoff/pending. The model bench and its
three fault runs added about 70 CPU-minutes to the 263.1 of the run before them
(commit 3dac0c5), and the cal, function and iip3 benches remain the bulk (design notes
3.8).

## 3. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit for each block, and the analog top slamixcal |
| model/ | the Verilog-A model of the analog path and the comparator |
| rtl/ | the SAR in SystemVerilog, its d_cosim wrapper and its Icarus testbench |
| benches/ | ngspice decks of the sign-off rows, their post scripts, the model, rtl and flow commands, and block benches |
| mixer_measure/ | the Python package that reads rawfiles, computes tones, gain and IIP3, and runs the model's block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest of the measurements, the post scripts, the flow script and the SAR, and the planted faults |
| layout/ | Magic scripts of the drawn blocks and the picture script |
| doc/ | the datasheet and its curves, design notes, the design review record, the run records, layout pictures |
