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
whole run of `.ci/run` on a fresh clone of commit 86882de, recorded in section 4. In
that run the core and the offset DAC are simulated from netlists extracted from their
layouts, and the bias, the followers and the comparator from their schematics.

| Row | Limit | tt, core and DAC extracted | Bench |
|---|---|---|---|
| Conversion gain, 960 MHz | at least 10 dB | 12.79 dB | band960 |
| Conversion gain, 1900 MHz | at least 10 dB | 11.99 dB | band1900 |
| Conversion gain, 2140 MHz | at least 10 dB | 11.72 dB | band2140 |
| Input IP3, 1900 and 1905 MHz | at least -9 dBm | -8.13 dBm (IM3 slope 2.80) | iip3 |
| IF offset after calibration, 5 seeds | at most 5 mV | 0.24 to 1.22 mV | cal |
| cal_done after reset release, 5 seeds | at most 600 ns | 487.7 ns | cal |
| Supply power, LO running, RF quiet | at most 8 mW | 4.320 mW | power |
| Whole IP: calibrates, then converts 960 MHz | at least 10 dB | 12.79 dB | function |
| Phase margin of the common-mode loop | at least 60 deg | 68.9 deg | stability |
| Start-up of the common-mode loop | at most 2000 ns | 731 ns | startup |
| SSB noise figure, 1900 MHz (estimate from .noise) | at most 12 dB (stretch) | 8.75 dB | noise |

The power bench also prints V1 (0.435 V with the LO running), the IF level (0.458 V)
and the follower sink margin (244 mV). The figures at the slow and fast corners are in
section 4. The input IP3 is not met at ss_cold and stands in signoff/pending with its
best figure, as does every row whose bench is not built yet (the model, the rtl and
flow commands).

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
there again with the core and DAC extracted (doc/crossings_drawn.rst), `make clock-phase` runs the calibration at tt with the
clock delayed in four steps across one LO period and five seeds (doc/clock_phase.rst),
and `make budget` runs the gain budget of the schematic core at the three corners.
`make layout-plots` redraws the layout pictures in doc/.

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
| if_p, if_n | output | IF at 45 MHz, for 1 kohm and 1 pF on each side; DC level 0.29 V at ss_cold, 0.46 V at tt, 0.64 V at ff_hot (power bench, schematic) |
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
of commit 86882de with an empty HOME, with the core and the DAC extracted from their
layouts. It ended SIGNOFF OPEN for slamixcal.toml (13 of 20 spec items met, the other
seven on the pending list) and SIGNOFF PASS for slamixcal_core.toml and
slamixcal_dac.toml, and `make test` ended without a failing step. The power row is
judged at tt only.

| Row | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| gain_960 (dB) | 12.79 | 13.95 | 11.87 | band960 |
| gain_1900 (dB) | 11.99 | 13.09 | 11.11 | band1900 |
| gain_2140 (dB) | 11.72 | 12.82 | 10.85 | band2140 |
| iip3 (dBm) | -8.13, slope 2.80 | -10.50, slope 2.87 | -6.43, slope 2.86 | iip3 |
| offset_trimmed, 5 seeds (mV) | 0.24 to 1.22 | 0.14 to 1.07 | 0.22 to 1.86 | cal |
| offset_untrimmed, 5 seeds (mV) | 0.68 to 6.40 | 0.77 to 6.33 | 0.70 to 6.43 | cal |
| cal_time, 5 seeds (ns) | 487.7 | 487.7 | 487.7 | cal |
| function_corners (dB) | 12.79 | 13.95 | 11.87 | function |
| loop_stability (deg) | 68.9 | 67.5 | 70.8 | stability |
| loop_startup (ns) | 731 | 995 | 519 | startup |
| noise_figure, estimate (dB) | 8.75 | 8.67 | 8.75 | noise |
| loop_target (mV) | -0.3 | 0.3 | -0.7 | startup |
| settled_1900 (mV) | -0.66 | -1.17 | -0.34 | band1900 |
| powerup_offset (mV) | 0.010 | 0.006 | 0.011 | function |
| power (mW) | 4.320 | not run | not run | power |

The drawn blocks' own configurations gave, in the same run, a 1900 MHz gain of 12.00,
13.11 and 11.13 dB with the core extracted (gain_1900_drawn, at least 10 dB) and a
trim span of 28.96, 29.24 and 28.90 mV with the DAC extracted (span, at least 24 mV),
at tt, ss_cold and ff_hot. The planted bias fault (error amplifier inputs swapped)
was caught by loop_target (305 to 324 mV against +-20 mV), and the core's missing-tie
fault by LVS (the NMOS bodies on a net of their own). A third fault, the LO gates of
one quad pair crossed in the core's layout script, was added after that run and was
caught by LVS in `signoff run signoff/slamixcal_core.toml --only faults`.

On the schematic (power bench, signoff sim with V1 at 0.35 V) the IF level is 0.292 V
at ss_cold and 0.636 V at ff_hot, with follower sink margins of 101.6 and 394 mV, and
the power is 3.23 and 5.71 mW.

The whole run took 67.7 minutes of wall time and 350.0 CPU-minutes of user time (5.8
CPU-hours), by the shell's `time`, over the 2.5 CPU-hours aimed at. The iip3 bench on
the extracted core took about 45 minutes of wall time a corner, and for the first half
of the run four more simulations of the crossing and clock-phase records shared the
machine's eight cores. The CPU time of each bench was not sampled in this run.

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
