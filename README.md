# slamixcal

slamixcal is a double-balanced down-conversion mixer on IHP SG13G2 for a GSM, DECT
and UMTS receiver. It converts 960, 1900 and 2140 MHz to an IF of 45 MHz. A
pseudo-differential NMOS RF pair drives an NMOS switching quad into rppd loads, and
rsil bleed resistors from VDD inject about two thirds of each RF transistor's current
into the quad's sources (charge injection), so the quad and loads carry only about 0.33
mA a side. The RF current floats with rsil and the supply, 1.0 to 1.3 mA a side over the
locked corners (budget bench, LO held, schematic), above the 0.9 mA of the
specification's outline, and the loads drop 0.385 V at tt rather than 0.28 V, which
leaves the load nodes at 0.72 V at ss_cold. Both buy gain at low supply and heat
(design notes 2.6). Source followers drive the IF pins. At start-up a SAR trims the IF offset with a
6-bit current-steering DAC on the load nodes, decided by a StrongARM comparator behind
an RC low-pass, then powers the comparator down and raises cal_done.

```
 rf_p/rf_n --Cc--+--Rb-- vb_rf          VDD ---+--------+---- VDD
                 |                             RL       RL
            [RF pair] <- Rd (rsil) <- VDD      |        |
                 |  V1                 out_p --+--Rs-+--+-- out_n --> [ifbuf] --> if_p/if_n
            [quad] <--Cc-- lo_p/lo_n            \____|_/                 |
                 ^  vb_lop, vb_lon             out_cm|  [dac] <-- code[5:0]  v
 iref --> [bias: mirrors, replica, CM loop] <--------+         [RC, comp] --> q
             -> vb_rf vb_lo vb_fol vb_dac            clk, rst_n --> [SAR] --> code, cmp_en, cal_done
```

## 1. Results

The table below gives the figures at the typical corner (tt, 1.2 V, 27 C) from the
whole run of `.ci/run` on a fresh clone of commit 3dac0c5, recorded in section 4. In
that run the core and the offset DAC are simulated from netlists extracted from their
layouts, and the bias, the followers and the comparator from their schematics.

| Row | Limit | tt, core and DAC extracted | Bench |
|---|---|---|---|
| Conversion gain, 960 MHz | at least 10 dB | 13.66 dB | band960 |
| Conversion gain, 1900 MHz | at least 10 dB | 12.91 dB | band1900 |
| Conversion gain, 2140 MHz | at least 10 dB | 12.65 dB | band2140 |
| Input IP3, 1900 and 1905 MHz | at least -9 dBm | -8.14 dBm (IM3 slope 3.00) | iip3 |
| IF offset after calibration, 5 seeds | at most 5 mV | 0.40 to 1.23 mV | cal |
| cal_done after reset release, 5 seeds | at most 600 ns | 487.7 ns | cal |
| Supply power, LO running, RF quiet | at most 8 mW | 4.736 mW | power |
| Whole IP: calibrates, then converts 960 MHz | at least 10 dB | 13.67 dB | function |
| Phase margin of the common-mode loop | at least 60 deg | 66.7 deg | stability |
| Start-up of the common-mode loop | at most 2000 ns | 643 ns | startup |
| SSB noise figure, 1900 MHz (estimate from .noise) | at most 12 dB (stretch) | 8.40 dB | noise |

The power bench also prints V1 (0.312 V with the LO running), the IF level (0.454 V)
and the follower sink margin (257 mV). The figures at the slow and fast corners are in
section 4. The input IP3 is not met at ss_cold and stands in signoff/pending with its
best figure, as does every row whose bench is not built yet (the model, the rtl and
flow commands), and the CPU time that the whole run aims at (section 4).

## 2. Running

Two commands set up a fresh machine and run the main job, then the tests and the
sign-off:

    make gain cal
    make test

`make gain` runs the three bands and `make cal` the calibration, both at typical.
`make test` runs pytest, draws the core and the DAC with Magic (`make layout`, GDS in
build/layout), and then runs `signoff run` on each of the three configurations:
signoff/slamixcal.toml (every row of the IP, the drawn blocks extracted),
signoff/slamixcal_core.toml and signoff/slamixcal_dac.toml (DRC, LVS and the one row
of each drawn block). The target fails if any of the three fails. Both
install the Python packages that the measurements import (numpy, scipy, pytest,
matplotlib) into build/venv, and compile the SAR for d_cosim with Icarus. ngspice,
Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT are taken from the machine.

Four more targets make the records in doc/ and run outside CI: `make crossings` runs
each block's shortest bench at six crossings of process, passives, temperature and
supply (doc/crossings.rst), `make crossings-drawn` runs the core's two gain benches
there again with the core and DAC extracted (doc/crossings_drawn.rst), `make
clock-phase` runs the calibration at tt with the clock delayed in four steps across
one LO period and five seeds (doc/clock_phase.rst), and `make budget` runs the gain
budget of the schematic core at the three corners. `make layout-plots` redraws the
layout pictures in doc/. Each record names the commit that it ran at. Both crossing
records and the clock-phase record ran on the final circuits (commit 4f4e42e).

`signoff` is a tool that this project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed stands in signoff/pending, which CI prints.

## 3. Operation

### 3.1 Pins

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, AC-coupled on chip, 100 ohm differential source |
| lo_p, lo_n | input | LO, 0.8 V p-p differential sine, AC-coupled on chip |
| if_p, if_n | output | IF at 45 MHz, for 1 kohm and 1 pF on each side; DC level 0.28 V at ss_cold, 0.45 V at tt, 0.64 V at ff_hot (power bench, core and DAC extracted) |
| iref | input | 50 uA reference current drawn from VDD |
| clk | input | 20 MHz calibration clock |
| rst_n | input | asynchronous reset, active low |
| cal_done | output | high once the trim code is stored |

### 3.2 Start-up

rst_n must stay low until 2 us after VDD has reached 90% of its value with the LO
running. The common-mode loop that holds the quad's current takes up to 2 us to settle
after the supply ramp and settles again when the LO starts, and a calibration run
before that would trim an offset that is not the final one. After rst_n rises, the
SAR releases its reset through two flip-flops, enables the comparator, makes six
decisions from mid-code, stores the code, powers the comparator down and raises
cal_done, ten clock cycles in all (about 490 ns at 20 MHz). The function bench ramps
VDD from 0 V and releases rst_n 2.03 us after VDD reaches 90%.

### 3.3 Calibration

Bit k of the code steers 2^k DAC units to out_p when set and to out_n when clear. One
unit is fixed on out_p, so the residual of the search is centred on zero (half a
step). The code range is about +-24 mV at the IF pins. The comparator's two-section
RC low-pass removes the LO ripple from its decision, and its q is 1 when the filtered
if_p is above the filtered if_n.

## 4. Sign-off record

The sign-off runs every bench at tt, ss_cold (ss, 1.08 V, -20 C, wcs passives) and
ff_hot (ff, 1.32 V, 85 C, bcs passives), and the cal rows with five mismatch seeds at
each. The table below gives the figures of the whole run of `.ci/run` on a fresh clone
of commit 3dac0c5 with an empty HOME, with the core and the DAC extracted from their
layouts. It ended SIGNOFF OPEN for slamixcal.toml (13 of 20 spec items met, the other
seven on the pending list) and SIGNOFF PASS for slamixcal_core.toml and
slamixcal_dac.toml, and `make test` ended without a failing step. The power row is
judged at tt only.

| Row | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| gain_960 (dB) | 13.66 | 14.80 | 12.56 | band960 |
| gain_1900 (dB) | 12.91 | 13.99 | 11.87 | band1900 |
| gain_2140 (dB) | 12.65 | 13.73 | 11.63 | band2140 |
| iip3 (dBm) | -8.14, slope 3.00 | -10.05, slope 2.99 | -7.65, slope 2.84 | iip3 |
| offset_trimmed, 5 seeds (mV) | 0.40 to 1.23 | 0.34 to 1.32 | 0.28 to 1.25 | cal |
| offset_untrimmed, 5 seeds (mV) | 0.09 to 8.85 | 0.10 to 8.78 | 0.07 to 8.88 | cal |
| cal_time, 5 seeds (ns) | 487.7 | 487.7 | 487.7 | cal |
| function_corners (dB) | 13.67 | 14.81 | 12.58 | function |
| loop_stability (deg) | 66.7 | 64.4 | 69.1 | stability |
| loop_startup (ns) | 643 | 889 | 439 | startup |
| noise_figure, estimate (dB) | 8.40 | 8.32 | 8.46 | noise |
| loop_target (mV) | -0.8 | -0.5 | -1.2 | startup |
| settled_1900 (mV) | -0.36 | -0.60 | -0.22 | band1900 |
| powerup_offset (mV) | 0.015 | 0.016 | 0.014 | function |
| power (mW) | 4.736 | not run | not run | power |

The drawn blocks' own configurations gave, in the same run, a 1900 MHz gain of 12.93,
14.01 and 11.90 dB with the core extracted (gain_1900_drawn, at least 10 dB) and a
trim span of 29.66, 29.30 and 29.28 mV with the DAC extracted (span, at least 24 mV),
at tt, ss_cold and ff_hot. The planted bias fault (error amplifier inputs swapped)
was caught by loop_target (337 to 358 mV against +-20 mV), and the core's two layout
faults (a missing tie, and the LO gates of one quad pair crossed) by LVS.

Separate runs of the power bench on the same circuits (signoff sim at commit 4f4e42e,
core and DAC extracted) give an IF level of 0.284 V at ss_cold and 0.635 V at ff_hot,
with follower sink margins of 108 and 413 mV, for 3.52 and 6.16 mW. At the crossings
(records in doc/) the 2140 MHz gain of the drawn core is at least 10.38 dB, at ff with
bcs passives, 85 C and 1.08 V. At ss with wcs passives, 85 C and 1.08 V the follower's
sink margin is 25.3 mV at an IF level of 0.240 V (power bench, signoff sim on
benches/crossings_drawn.toml at commit 4f4e42e; design notes 4.6).

The whole run took 46.8 minutes of wall time and 263.1 CPU-minutes of user time (4.4
CPU-hours), by the shell's `time`, with nothing else running on the machine's eight
cores, over the 2.5 CPU-hours aimed at, an aim that stands in signoff/pending. Read
from the file times of the run folders, the cal bench (15 runs) took 91 CPU-minutes,
the iip3 bench (three runs of three transients on the extracted core at reltol 1e-5)
69, the function bench 51 and the three bands 33 (design notes 3.8).

## 5. Layout

The core and the offset DAC are drawn by short Magic scripts (layout/slamixcal_core.tcl
and layout/slamixcal_dac.tcl) from the kit's device generators, and the other blocks
stay schematic. The pictures below are drawn from the GDS by layout/plot_layout.py.

In the core, the RF pair is one 66-finger device whose 64 active fingers alternate in
pairs about shared drains (A B B A), with a dummy at each end. The 24 active quad
fingers are ordered as a palindrome, exactly common-centroid for its four devices,
with dummies at the ends. Rd is two 36 um rsil segments a side and RL two rppd
segments a side, each set in common-centroid order with end dummies, and the gate and
sense resistors are matched pairs. The RF drains and the quad sources meet on two
short Metal2 buses between the two transistor rows, and one substrate tie ring holds
both rows. The DAC's 64 unit sinks form an 8 by 8 common-centroid array inside a ring
of dummies, each binary group mirrored about both centre lines, with the half-step
unit at the centre.

The table below gives the sign-off checks of each drawn block, from the runs named in
section 4.

| Block | Size (um) | Area (um^2) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|---|
| slamixcal_core | 157.7 by 140.7 | 22188 | 375 | no violation | 22 devices and 12 ports match |
| slamixcal_dac | 121.9 by 61.6 | 7516 | 614 | no violation | 32 devices and 11 ports match |

![core layout](doc/layout_slamixcal_core.png)

![DAC layout](doc/layout_slamixcal_dac.png)

## 6. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit for each block, and the analog top slamixcal |
| rtl/ | the SAR in SystemVerilog, its d_cosim wrapper and its Icarus testbench |
| benches/ | ngspice decks of the sign-off rows, their post scripts, and block benches |
| mixer_measure/ | the Python package that reads rawfiles and computes tones, gain and IIP3 |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest of the measurements, the post scripts and the SAR |
| layout/ | Magic scripts of the drawn blocks and the picture script |
| doc/ | design notes, the design review record, the crossing and clock-phase records, layout pictures |
