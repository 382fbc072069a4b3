# slamixcal

slamixcal is a double-balanced down-conversion mixer on IHP SG13G2 for a GSM, DECT
and UMTS receiver. It converts 960, 1900 and 2140 MHz to an IF of 45 MHz. A
pseudo-differential NMOS RF pair drives an NMOS switching quad into rppd loads, and
rsil bleed resistors from VDD inject about two thirds of each RF transistor's current
into the quad's sources (charge injection), so the quad and loads carry only 0.3 mA a
side. The RF current floats with rsil and the supply, about 0.8 to 1.4 mA a side over
the corners and crossings. Source followers drive the IF pins. At start-up a SAR trims the IF offset with a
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

The table below gives the figures of the first transistor cut at the typical corner
(tt, 1.2 V, 27 C). Every figure comes from a schematic run (no layout is drawn yet) of
the named bench in the first whole run of `make test` on a fresh clone, recorded in
section 4.

| Row | Limit | tt, schematic | Bench |
|---|---|---|---|
| Conversion gain, 960 MHz | at least 10 dB | 12.78 dB | band960 |
| Conversion gain, 1900 MHz | at least 10 dB | 12.24 dB | band1900 |
| Conversion gain, 2140 MHz | at least 10 dB | 12.07 dB | band2140 |
| Input IP3, 1900 and 1905 MHz | at least -9 dBm | -7.36 dBm (IM3 slope 3.20) | iip3 |
| IF offset after calibration, 5 seeds | at most 5 mV | 0.18 to 1.08 mV | cal |
| cal_done after reset release, 5 seeds | at most 600 ns | 487.7 ns | cal |
| Supply power, LO running, RF quiet | at most 8 mW | 4.156 mW | power |
| Whole IP: calibrates, then converts 960 MHz | at least 10 dB | 12.77 dB | function |
| Phase margin of the common-mode loop | at least 60 deg | 67.8 deg | stability |
| Start-up of the common-mode loop | at most 2000 ns | 711 ns | startup |
| SSB noise figure, 1900 MHz (estimate from .noise) | at most 12 dB (stretch) | 8.70 dB | noise |

The power bench also prints the operating point with the LO running: V1 0.516 V, RF
pair 1.005 mA a side, I(Rd) 0.693 mA, quad 0.311 mA, IF level 0.448 V and a follower
sink margin of 235 mV. The figures at the slow and fast corners are in section 4. The
input IP3 is not met at ss_cold, and stands in signoff/pending with its best figure,
as does every row whose bench is not built yet (the model, the rtl and flow commands).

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

Three more targets make the records in doc/ and run outside CI: `make crossings` runs
each block's shortest bench at six crossings of process, passives, temperature and
supply (doc/crossings.rst), `make clock-phase` runs the calibration at tt with the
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
each. The table below gives the figures of the first whole run of `make test` on a
fresh clone, all from schematic runs. That run ended SIGNOFF FAIL, because the IIP3 row
was not yet on the pending list, which now holds it.

| Row | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| gain_960 (dB) | 12.78 | 14.78 | 10.98 | band960 |
| gain_1900 (dB) | 12.24 | 14.26 | 10.46 | band1900 |
| gain_2140 (dB) | 12.07 | 14.09 | 10.28 | band2140 |
| iip3 (dBm) | -7.36, slope 3.20 | -10.46, slope 2.93 | withheld, slope 2.67 | iip3 |
| offset_trimmed, 5 seeds (mV) | 0.18 to 1.08 | 0.33 to 1.05 | 0.005 to 0.84 | cal |
| offset_untrimmed, 5 seeds (mV) | 1.5 to 9.9 | 1.6 to 10.1 | 1.0 to 9.4 | cal |
| cal_time, 5 seeds (ns) | 487.7 | 487.7 | 487.7 | cal |
| power (mW) | 4.156 | not run | not run | power |
| function_corners (dB) | 12.77 | 14.77 | 10.99 | function |
| loop_stability (deg) | 67.8 | 68.2 | 66.6 | stability |
| loop_startup (ns) | 711 | 963 | 517 | startup |
| noise_figure, estimate (dB) | 8.70 | 8.25 | 8.98 | noise |
| loop_target (mV) | -1.6 | 1.6 | -5.5 | startup |
| settled_1900 (mV) | -0.72 | -1.00 | -0.55 | band1900 |
| powerup_offset (mV) | 0.008 | 0.012 | 0.007 | function |

At ff_hot the IIP3 bench withholds its figure, because the IM3 slope between -40 and
-36 dBm a tone is 2.67 against 3 +- 0.3. The products at -40 dBm alone give -7.5 dBm.
The gain at ff_hot meets its row by 0.3 to 1 dB, less than the 0.5 dB that extraction
may take, and at ss_cold the higher gain costs IIP3. Both are for the corner work.

The CPU time of each bench in that run is given below. It was sampled from the process
table every 2 s while the run went, so a short run (stability, noise, startup) reads
near zero. The whole run, pytest and set-up included, took 145.9 CPU-minutes (2.43
CPU-hours) and 25.5 minutes on the machine's cores.

A second whole run of `.ci/run` on a fresh clone with an empty HOME, made after the
IIP3 row was listed, ended SIGNOFF OPEN with exit status 0: 13 of 20 spec items met,
the other seven on the pending list. It took 17.5 minutes and 106.8 CPU-minutes of user
time, by the shell's `time`; it read the same figures as the table above.

| Bench | Runs | CPU-minutes |
|---|---|---|
| band960 | 3 | 4.5 |
| band1900 | 3 | 6.2 |
| band2140 | 3 | 7.1 |
| iip3 | 3 | 44.7 |
| cal | 15 | 55.4 |
| power | 1 | 1.5 |
| function | 3 | 24.4 |
| stability | 3 | under 0.1 |
| startup | 3 | 0.1 |
| noise | 3 | under 0.1 |
| whole run | | 145.9 |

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

| Block | Size (um) | Area (um^2) | DRC | LVS |
|---|---|---|---|---|
| slamixcal_core | 157.7 by 140.7 | 22188 | no violation | match (92 MOS fingers, 24 rppd, 6 rsil, 6 MIM) |
| slamixcal_dac | 121.9 by 61.6 | 7516 | no violation | match (32 devices, 11 ports) |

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
