======================================
slamixcal design review record
======================================

1. Review of the plan
=====================

The plan was reviewed before any circuit existed. The reviewers worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run) and reported only faults that they
could show. The table below keeps each finding, its severity, the fix as built in the
first transistor cut, and the test or run that covers it. Figures are from schematic
runs at the typical corner unless the entry names another.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - Item
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR-1
     - V1 collapses when hot at low supply if I(Rd) is held fixed
     - serious
     - vb_lo is an rppd drop (30 kOhm at 25 uA) below VDD plus the VGS of a quad
       replica at the quad's density, so V1 sits about 0.75 V below VDD with the LO
       off whatever rsil does. The RF current floats as I(Rd) plus the quad current.
     - power bench (V1 0.516 V with the LO on); one run at ff, 85 C, 1.08 V with bcs
       and with wcs passives (V1 0.464 V and 0.372 V); the crossing runs of each
       block's shortest bench (doc/crossings.rst, doc/crossings_drawn.rst)
   * - DR-2
     - the SAR nulls the LO ripple at its one sampling phase
     - serious
     - two RC sections (rppd in series, cap_cmim to VSS) ahead of the comparator's
       input pair
     - offset_trimmed row (0.18 to 1.08 mV over five seeds at tt) and the
       comparator bench (0.15 mV of a 10 mV LO ripple left at the input pair's
       gates); the recorded run with the clock delayed in four steps across one LO
       period (doc/clock_phase.rst, 0 of 20 runs failed)
   * - DR-3
     - the quad current is the small difference of two large ones
     - serious
     - common-mode loop: an error amplifier compares out_cm with VDD less 0.33 mA
       through a 13.2 x RL replica and sets the only current into the RF-pair replica
     - loop_stability (67.8, 68.2 and 66.6 degrees at tt, ss_cold, ff_hot, LO off and
       held), loop_startup (711, 963 and 517 ns), quad current in the power bench
       (0.311 mA at tt)
   * - DR-4
     - the IIP3 bench's own drive cuts off the quad
     - serious
     - two tones at -40 and -36 dBm, IM3 slope printed and held to 3 +- 0.3, a
       single tone at -40 dBm that shows the simulator's floor, reltol 1e-5
     - iip3 row (-7.36 dBm at tt, slope 3.20, floor 28.1 dB under the products;
       -10.46 dBm at ss_cold and a slope of 2.67 at ff_hot, both open); the
       measurement tests with a two-tone of known intercept in both orders
   * - DR-5
     - the follower sink leaves saturation at ss_cold
     - serious
     - a 320 um follower at the same current raises the IF level to 0.32 V at ss_cold,
       and the sink keeps 142 mV over VDSAT at that level less a 60 mV swing
     - power bench (sink_margin_mv, 235 mV at tt); ifbuf block bench at ss_cold
   * - DR-6
     - the gain budget does not close at ff_hot after extraction
     - serious
     - RF pair 160 um, Cc 8 pF, RL 1.06 kOhm at a 0.35 V drop, 320 um followers. The
       quad is 30 um (gm/ID about 16), not 18, because the narrower quad lowered IM3
       by 1.7 dB for 0.14 dB of gain. The short RF-pair-to-quad node is for the layout.
     - gain rows (12.78, 12.24 and 12.07 dB at tt, 10.98, 10.46 and 10.28 dB at
       ff_hot). The ff crossing at 85 C and 1.08 V with bcs passives reads 9.6 dB at
       2140 MHz, and stands open.
   * - DR-7
     - the DAC span falls short at ff_hot
     - moderate
     - unit sink w=1u l=10u at 0.59 uA, span +-25.9 mV at the IF pins at ff_hot
     - dac block bench at the three corners; the span row of the DAC's own
       configuration, DAC extracted (29.28 to 29.66 mV at the three corners)
   * - DR-8
     - a binary search leaves a one-sided residual
     - moderate
     - one unit fixed on out_p, half a step, centres the residual; the logic makes
       six decisions
     - the SAR testbench in Icarus, which sweeps offsets in eighth steps and checks
       every final code (pytest); the logic_bench row, whose rtl bench checks the
       final code and residual of the SAR in d_cosim around the model over an
       offset sweep in both signs
   * - DR-9
     - the noise bench cannot hold the LO and overstates Rb
     - moderate
     - the core takes vb_lop and vb_lon apart; the noise bench holds them at vb_lo
       +- 0.2 V, scales the source's and Rb's shares by their noise at the RF gates
       at 1900 MHz over that at 45 MHz, and converts to SSB by pi^2/4
     - noise_figure stretch row (8.7 dB at tt)
   * - DR-10
     - the CPU budget does not add up
     - moderate
     - the cal bench runs at a 20 ps largest step, the model bench takes its
       transistor reference and the core's gain from one 1900 MHz run a corner, and
       the faults aim at short benches where one can catch them
     - CPU time of each bench and of the whole run, recorded in the README (145.9
       CPU-minutes for the first whole run, faults not yet built; 337.4 CPU-minutes for the run of commit f10009b with the model, the logic and
       every fault, over the 2.5 CPU-hours aimed at, which stands in the pending list)

2. Second review of the plan
============================

A second reading of the plan and the specification raised four cases. Each was checked
by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Item
     - Case
     - Outcome
     - Covered by
   * - SR-1
     - the start-up row passes a loop that settles in a second state, quad off and
       load nodes at VDD
     - held for the plan's definition. The startup bench now prints settle_ns only if
       the final mean of the load nodes lies within 20 mV of the loop's reference.
       The loop as built has no such state, because with the quad off the amplifier
       turns the replica's only current source fully on.
     - loop_target row of the project (-1.6 mV at tt) and a test of the bench's post
       script on a stuck loop
   * - SR-2
     - gain and IIP3 measured before the loop settles after the LO starts
     - held. The LO's start pulls out_cm 85 mV low, and the loop takes about 300 ns.
       Spectra now start at 300 ns (960 MHz at 500 ns), and a figure is withheld if
       out_cm moved more than 2 mV from the window before.
     - settled_1900 row of the project (out_cm_drift_mv)
   * - SR-3
     - calibration may run before the bias has settled
     - held. The datasheet now requires rst_n to stay low for 2 us after VDD reaches
       90% with the LO running. The function bench ramps VDD from 0 V and releases
       the reset 2.03 us after 90%, and the cal bench withholds its figures if out_cm
       still moved before the release.
     - function row and powerup_offset row of the project
   * - SR-4
     - no crossing is fast and hot at low supply, and none pairs ff with wcs passives
     - held. At ff, 85 C, 1.08 V the RF current is 0.93 mA with bcs and 0.85 mA with
       wcs passives, within the plan's range, but the gain at 2140 MHz reads 9.6 dB
       with bcs. Both crossings join the list of crossing runs.
     - crossing runs of the final design (schematic): 10.23 dB with bcs and 10.33 dB
       with wcs passives at 2140 MHz; the drawn core's crossing run
       (doc/crossings_drawn.rst, 10.38 dB at 2140 MHz with bcs)

3. Review of the first transistor cut
=====================================

A whole sign-off run of the first transistor cut on a fresh clone (SIGNOFF OPEN) and
single-bench runs raised five items. Each is kept below with its failing case, its
severity, the fix or the reason for none, and the run that covers it. Figures are
from schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Item
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - TC-1
     - the gain at 1900 MHz moves 3.8 dB over the corners (14.26, 12.24 and 10.46 dB
       at ss_cold, tt and ff_hot), IIP3 is -10.46 dBm at ss_cold, and the gain at
       2140 MHz keeps only 0.28 dB at ff_hot
     - serious
     - V1 is held at 0.35 V above VSS by an rppd replica, so I(Rd) follows rsil and
       the supply, and the loop's reference drop is rsil, so the quad current
       follows rsil over rppd (design notes 2.4). The spread is now 2.00 dB (13.72,
       12.60 and 11.72 dB) at 4.35 mW at tt. IIP3 at ss_cold moved only to -10.06
       dBm.
       Eight further attempts (design notes 2.3) reached -9.10 dBm at best, with
       the 2140 MHz gain at ff_hot then 10.56 dB, so the sizes stand and the IIP3
       row stays in the pending list with its best figure.
     - band1900, band2140 and iip3 at the three corners, power at tt
   * - TC-2
     - at ff_hot the IIP3 bench withholds its figure for an IM3 slope of 2.67
       between -40 and -36 dBm
     - serious
     - the cause is the simulator's error with two tones at the 20 ps step, a few
       uV at the product frequencies that the single-tone floor run does not show.
       A 5 ps step or reltol 1e-6 at -44 dBm moved the intercept from -8.9 to -6.1
       dBm. The bench now drives -36 and -32 dBm a tone and keeps the 3 +- 0.3
       slope test and the 20 dB floor test (design notes 3.7). After the followers
       were widened the same error bent the slope at tt (2.57), and the bench now
       takes a 10 ps step (design notes 3.10).
     - iip3 at the three corners
   * - TC-3
     - the RF pair's output conductance (0.88 mS at tt) takes about as much signal
       current as Rd (1 mS) before the quad
     - moderate
     - counted in the gain budget of design notes 2.5, term by term from the gate
       divider to the IF pins at every corner. Together the two take 29% of the RF
       signal current. A longer RF pair would lower gds but add gate capacitance at
       the RF, so the channel stays at 0.13 um, and the corner spread now comes from
       the load and the commutation, not from the share.
     - budget bench at the three corners
   * - TC-4
     - the IF pins sit at 0.45 V where the specification describes the follower's
       output near 0.2 V
     - moderate
     - kept. The level follows the follower's VGS over the corners, 0.29 V at
       ss_cold, 0.46 V at tt and 0.64 V at ff_hot (power bench, V1 at 0.35 V). Placed at 0.2 V at tt it would
       fall near 0.04 V at ss_cold, under the sink's saturation voltage, where the
       sink margin is now 101.6 mV. With the final bias and the 640 um followers
       of design notes 4.6 the level reads 0.28 V at ss_cold, 0.45 V at tt and
       0.64 V at ff_hot (power bench, core and DAC extracted, commits 4f4e42e and
       3dac0c5). The levels are given in the pin table of the README.
     - power bench (if_level_v and sink_margin_mv), run at the three corners
   * - TC-5
     - about 650 kB of synthetic rawfiles are committed, and the posts type the
       bands' frequencies again
     - minor
     - pytest writes the synthetic rawfiles from make_cases.py into a temporary
       folder, and only the two small damaged files are committed. Each deck writes
       its frequencies, drive levels and RF start time into its rawfile as constant
       vectors (ghz_*, mv_*, ns_*), and the posts read them from there. The DAC
       span deck writes its LO as a constant of the rawfile (lo_hz).
     - pytest (tests of the settings reader and of the IIP3 post on a synthetic
       ladder)

4. Review of the changed bias
=============================

The bias change of TC-1 was read by one reviewer, who had only the specification and
the changed plan (the bias section with its measured figures and gain budget), ran
nothing, and reported the faults below with worked cases. Each finding was then
checked by a run where one applied. The table keeps the finding, its severity, the
outcome and the run that covers it. Figures are from schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - Item
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - BR-1
     - v1rep is 25 uA in an rppd resistor, so V1 moves with rppd's corner (+-10%),
       and the V1 of 0.457 V reported at ss_cold cannot come from a wcs resistor at
       its full current
     - moderate
     - held in part. The budget bench reads v1rep at 0.396 V at ss_cold against
       0.45 V planned, because the mirror that feeds the quad replica ran short of
       headroom (BR-2). After the changes of BR-3 and BR-2, v1rep reads 356, 355
       and 344 mV at tt, ss_cold and ff_hot, within 7 mV of its 0.35 V target.
     - budget bench (v1rep_mv) at the three corners
   * - BR-2
     - vb_lo is v1rep plus a quad VGS, about 1.0 V at ss_cold, which leaves the
       12.5 uA PMOS mirror that feeds the replica about 70 mV
     - serious
     - confirmed and fixed. VDD less vb_lo less the mirror's VDSAT read -120 mV at
       ss_cold and -22 mV at tt, and -70 mV at ss_cold with V1 at 0.35 V. The
       mirror now has a weak-inversion PMOS diode of its own (design notes 4.5),
       and the margin reads 19, 193 and 389 mV at ss_cold, tt and ff_hot, and at
       least 21 mV at the 1.08 V crossings in a hand run.
     - budget bench (lo_mirror_margin_mv) at the three corners
   * - BR-3
     - at ss and ff with wcs passives, 85 C, 1.08 V, the rsil reference drop grows
       to about 0.47 V while V1 stays near 0.5 V with the LO on, which leaves the
       quad 50 to 120 mV of VDS
     - serious
     - confirmed by the crossing runs, where band2140 read 8.83 dB at ff, 85 C, 1.08
       V with wcs passives. V1 is now held at 0.35 V (14 kOhm at 25 uA), which
       gave 10.33 dB at that crossing and raised the 2140 MHz gain at ff_hot from
       11.21 to 11.55 dB.
     - crossing runs (band2140, band960), band2140 at ff_hot
   * - BR-4
     - IIP3 at ss_cold is -10.43 dBm against -9 dBm
     - serious
     - open. Design notes 2.3 keep nineteen attempts. With V1 at 0.35 V the iip3
       bench read -10.06 dBm, and no attempt that kept 11 dB at 2140 MHz at ff_hot
       reached -9 dBm. Attempts 11 to 19 (sizes of note 2.6, -10.20 dBm on the
       schematic) read -9.52 dBm at best, for 0.52 dB of the 2140 MHz gain at ff,
       bcs, 85 C, 1.08 V, and note 2.7 shows that the load drop bounds the intercept.
     - iip3 at ss_cold, pending list
   * - BR-5
     - the RF current leaves the plan's 0.9 to 1 mA a side (about 1.18 mA at ff_hot
       and 1.4 mA at ff, bcs, -20 C, 1.32 V, where Rd carries 83%)
     - minor
     - held. Power stays under 8 mW in the reviewer's estimate (5.9 mW at the
       worst crossing). The datasheet's description now gives the RF current as
       about 0.8 to 1.4 mA a side, from that estimate.
     - power bench at the locked corners; no run at that crossing

5. Rules read in the sign-off DRC
=================================

The specification asks for the latch-up rule LU.b and the wide-metal spacing rules
(M1.e, Mn.e and TopMetal2's) to be measured on the drawn blocks. The project writes no
second copy of a check that signoff makes, so the logs of signoff's DRC runs on the
core and the DAC (signoff run of slamixcal_core.toml and slamixcal_dac.toml, logs
back.log and front.log under build/signoff/CELL/drc) were read for them. In both runs
the kit's KLayout deck executed LU.b, M1.e, M2.e, M3.e, M4.e, M5.e and TM2.bR, and
both runs reported no violation. Neither block draws TopMetal2, so TM2.bR had no shape
to measure. These rules therefore have no script of the project's own.

6. Findings of the crossing runs
================================

The crossing runs (doc/crossings.rst on the schematic, doc/crossings_drawn.rst with
the core and DAC extracted) showed the cases below. The table keeps each one with its
severity, the outcome and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - Item
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - XR-1
     - the comparator bench made 8 to 12 wrong decisions of 48 with a 0.73 V input
       common mode at 1.08 V (tt 85 C, ss wcs 85 C, ss bcs -20 C), because its
       PMOS input pair has no headroom there
     - minor
     - held, no change to the comparator. At 1.08 V the followers put the IF pins
       at 342 to 501 mV over the five 1.08 V crossings (ifbuf bench, record at
       commit 4f4e42e, with the 640 um followers of design notes 4.6), so the
       comparator never meets 0.73 V there. The bench drives its high common mode
       at 0.73 V or 0.55 V under the supply, whichever is lower (0.53 V at 1.08 V,
       29 mV over the highest IF level), and keeps 0.73 V at 1.2 and 1.32 V
       (design notes 4.4).
     - comp bench at the six crossings, ifbuf bench (if_level_mv) at the crossings
   * - XR-2
     - at ff, bcs, 85 C, 1.08 V the 2140 MHz gain read 10.23 dB on the schematic,
       and 9.54 dB with the core and DAC extracted, against 10 dB
     - serious
     - fixed by the bias change of design notes 2.6 (V1's replica at 0.22 V, the
       loop's reference drop at 0.385 V), reviewed in section 7. The drawn core
       then read 10.29 dB there and at least 10.64 dB at the other crossings
       (record at commit b7ed667), and 10.38 and at least 10.74 dB after the
       followers were widened (design notes 4.6; record at commit 4f4e42e).
     - crossing runs of the drawn core (doc/crossings_drawn.rst)

7. Review of the second bias change
===================================

The bias change of design notes 2.6 (V1's replica at 0.22 V, the loop's reference
drop at 0.385 V) was read by one reviewer, who had only the specification and the
changed plan (the bias section with its measured figures and gain budget), ran
nothing, and reported the faults below with worked cases. Each finding was then
checked by runs where one applied. The table keeps the finding, its severity, the
outcome and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - Item
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - RV-1
     - the reference drop follows rsil and reaches about 0.52 V at wcs, 85 C and
       1.08 V, which puts out_cm near 0.56 V and leaves the quad, the error
       amplifier and the follower's sink little headroom at ss and ff with wcs
       passives, 85 C, 1.08 V
     - serious
     - confirmed in part. At ss wcs and ff wcs, 85 C, 1.08 V, out_cm reads 586
       and 579 mV with the LO held, the quad's VDS less VDSAT 55 and 21 mV, and
       the error amplifier's tail is in triode (-105 and -45 mV). With the correction
       source of RV-6 the loop still settles (825 and 593 ns), holds its target to
       0.1 and 2.6 mV and keeps 70.5 and 67.8 degrees of phase margin, and the drawn core's 2140 MHz gain is
       11.30 and 10.74 dB there. The follower's sink margin at the lowest IF
       level with 60 mV of swing was -12.8 mV at ss wcs, 85 C, 1.08 V (IF level
       0.220 V) and 69 mV at ff wcs. Bounding the drop with rppd would lower
       the quad current at ff, bcs, 85 C, 1.08 V as well, where the 2140 MHz gain
       kept only 0.29 dB, so the followers were widened to 640 um and the sinks
       doubled in width at the same current (design notes 4.6): the sink margin at
       ss wcs is then 25.3 mV (IF level 0.240 V) and the 2140 MHz gain at ff, bcs
       10.38 dB.
     - budget bench with the crossing corners (hand runs), startup and stability
       at those crossings (signoff sim on benches/crossings.toml), power bench with
       the core and DAC extracted (signoff sim on benches/crossings_drawn.toml),
       crossing runs of the drawn core
   * - RV-2
     - the IIP3 at ss_cold was not shown after the change, and the higher gain
       there suggests -9.0 to -9.1 dBm at best
     - serious
     - the iip3 row was already not met at ss_cold and stays in the pending list
       with its figure from the sign-off run.
     - iip3 bench at the three corners, sign-off run
   * - RV-3
     - the loop takes up to 985 ns to start at ss_cold, so a reset released with
       the supply would trim an offset that is still moving
     - moderate
     - held. The datasheet's start-up procedure asks for rst_n to stay low 2 us
       after VDD reaches 90%, and the function bench releases it 2.03 us after
       that point at every corner. The startup bench runs at the six crossings
       as well.
     - function bench (powerup_offset) at the three corners, startup bench at the
       crossings
   * - RV-4
     - v1rep's readings imply 24.7 to 28.6 uA in its resistor, a 16% spread
     - minor
     - held. The spread is the two mirrors' own. The weak-inversion leg that
       feeds the replica gives 12.1 to 14.5 uA over the corners (design notes
       4.5). V1 follows the replica, so the spread moves V1 by its share only.
     - budget bench (v1rep_mv) at the three corners
   * - RV-5
     - the design point leaves the specification's outline (RF pair 1.19 mA a
       side at tt against about 0.9 mA, load drop 0.385 V against about 0.28 V)
     - minor
     - held. The datasheet's description gives the IP's own point and its reason.
     - budget bench at the three corners
   * - RV-6
     - the correction source was sized for the earlier ss_cold current, and the
       new bias needs 1.08 to 1.77 times that
     - minor
     - confirmed, and more serious than rated. The crossing run found the loop 21.4 mV from its target at ss,
       bcs, -20 C, 1.08 V with the LO off (limit +-20 mV), and 8.9 mV at ff, bcs,
       -20 C, 1.32 V. The source is now 20 load devices (design notes 1.5), and the
       error is at most 2.6 mV at every corner and crossing, with 64.9 to 70.5
       degrees of phase margin.
     - startup and stability benches at the corners and crossings

8. Model, logic and faults
==========================

The model, the logic's benches and the last faults changed no circuit and no block,
so the plan's review was not repeated. Two choices differ from the plan. The table
below keeps them with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Case
     - Severity
     - Choice as built
     - Covered by
   * - ML-1
     - the planted follower sink ten times too wide raises the model's gain (13.09
       dB at tt against 12.87 dB), so it cannot fail a floor on that gain
     - moderate
     - the fault that the model's own gain row catches is the loop's reference
       resistor drawn a tenth of its length in the bias block (model gain 9.18 dB
       at tt, 7.82 dB at ff_hot). The follower slips stay as listed misses
       (design notes 5.3)
     - model_gain_floor under the fault bias_reference_short, in every sign-off run
   * - ML-2
     - an IIP3 fitted with the LO held at its two peaks reads -2.6 dBm at tt,
       5.5 dB above the two-tone bench
     - minor
     - the model's third-order coefficient is summed over 17 held LO phases (-5.96
       dBm at tt). The model stays 2 to 3 dB above the transistors, and the
       datasheet gives both
     - model bench (model_iip3_dbm) at the three corners, beside the iip3 row

9. Review of the linearity and cost plan, and of the second landing
====================================================================

Sections 9 and 10 of the slamixcal architecture (linearity at ss_cold, the cost of the
sign-off, the I/Q pair) were read by two reviewers who had no part in them (items IR-1
to IR-10). A clean-clone sign-off run of the second landing and single runs on it gave
five more findings (items RV2-1 to RV2-5). The table below keeps each, with the fix as
built or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Item
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - RV2-1
     - every drawn cell was simulated finger by finger (331 MOS instances, 39 once
       merged), and band2140 at tt took 225 s of CPU extracted against 100 s on the
       schematics
     - serious
     - layout/merge_fingers.py extracts each drawn cell through layout/extract.toml,
       merges the parallel fingers into one kit device with m fingers (junction areas
       per node and pre_layout=0 kept, shorted dummies dropped) and writes
       build/merged, which every configuration under signoff/ names as the cell's
       extracted netlist. The merged runs took 0.36 to 0.48 of the CPU time. The gain
       moved by 0.026 to 0.043 dB at 960 MHz, an error of the 40 ps step that the
       merged netlist shows more strongly (0.054 dB under a 20 ps run at tt), so
       band960 now takes 20 ps
     - the merged extraction record (three bands at three corners, merged against
       unmerged, commit e06dd66); tests/test_merge_fingers.py; signoff's lvs and pex
       checks of the merged netlists in every sign-off run
   * - RV2-2
     - the function bench held reset 2 us after the supply ramp and ran 3.1 us,
       because the loop's start-up was slew-limited (889 ns at ss_cold)
     - serious
     - the compensation capacitor is split between VDD and VSS (design notes 1.7),
       so the loop settles 314 to 367 ns after VDD reaches 90% at the three corners
       (extracted) with the same small-signal loop. The reset's minimum length is 0.8 us and the
       function bench runs 1.95 us
     - loop_startup_fast and loop_stability at every corner; the function rows;
       the startup bench at the six crossings (design notes 1.7)
   * - RV2-3
     - the iip3 bench ran its three transients in one process for 23 to 32 minutes,
       which set the wall time of the whole run
     - moderate
     - none beyond the merged netlist, which brings a corner to about 11 minutes
       in the sign-off run. The transients stay in one process and at 700 ns, because the loop
       that would allow a shorter run raised IM3 (design notes 1.6)
     - the CPU table of each bench in the README
   * - RV2-4
     - the model's IIP3 lies 2 to 3 dB above the transistors' at every corner
       (-5.96 against -8.14 dBm at tt)
     - moderate
     - no fix was asked. The datasheet's model section says that no linearity record
       can come from the model yet
     - the model bench's model_iip3_dbm beside the iip3 row in every sign-off run
   * - RV2-5
     - the README no longer opened with the block diagram and a table of results
     - minor
     - the README opens with what the IP is, its block diagram and the main results
       at the three corners, each naming its run and its source, ahead of the
       sign-off record
     - the README
   * - IR-1
     - a larger Rd conductance costs more gain at ff, bcs, 85 C, 1.08 V than the
       drawn core keeps there
     - serious
     - every attempt (11 to 19) carried the budget bench's terms at tt, ss_cold,
       ff_hot and that crossing. More current through Rd lowered IIP3, because the
       quad's current at the two-tone peak, held at the load drop over RL, bounds
       the intercept (design notes 2.7). No size was kept, and the row stands in the
       pending list with the best figure, -9.52 dBm on the schematic at a cost of
       0.52 dB at the crossing
     - make budget (with the crossing); design notes 2.3 and 2.7; the iip3 row at
       every corner
   * - IR-2
     - the loop's start-up is slew-limited, and a narrower RF pair alone does not
       speed it
     - serious
     - a tail of 25 uA with a faster loop met both settling targets but raised IM3
       through the tones' 5 MHz beat (design notes 1.6), so the amplifier was kept.
       The split compensation capacitor removes the slewing at start-up (design notes
       1.7). The settling after the LO's start stays at up to 320.2 ns against 250 ns
     - loop_startup_fast, loop_stability and loop_lo_settle (pending) at every
       corner
   * - IR-3
     - the CPU budget did not add up
     - serious
     - the merged netlists, the shorter function bench and the CPU time of each bench
       recorded from its run folders. The aim stays in the pending list with its
       figure
     - the CPU table in the README, from the clean-clone sign-off run
   * - IR-4
     - the whole I/Q pair was to run at tt alone
     - moderate
     - iq_function runs the whole pair at every corner from a supply ramp: both
       SARs calibrate at 1.08 V and 1.32 V with the LO buffer running and both loops
       starting, then 2140 MHz is converted. The mid-scale corner bench was not built
     - iq_function_typical and iq_function_corners of signoff/slamixcal_iq.toml,
       with the pair's own rows on phase error, imbalance, image rejection and both
       offsets, all met at the three corners in the clean-clone sign-off run of
       commit 7edecf7
   * - IR-5
     - the bench's LO sits at 0 V and a polyphase filter passes DC
     - moderate
     - 3 pF of cap_cmim in series at each of the LO buffer's inputs, a 10 kOhm rppd
       bias to the CML input level (VDD less 0.2 V, held by 2 pF), and the filter's
       idle inputs tied to that node
     - the lobuf bench at every corner (lobuf_swing_low and lobuf_swing_high at each
       mixer's LO pins); the iq_function bench, whose LO reaches the mixers only
       through the buffer; both met at the three corners in the clean-clone sign-off
       run of commit 7edecf7
   * - IR-6
     - the first issue's CPU bar left the pair no room
     - serious
     - the linearity and cost work must end under 2.8 CPU-hours, which leaves the
       pair the rest of 3.5
     - the CPU time of the whole run in the README, at this landing and the pair's
   * - IR-7
     - 450 ns was expected where the iip3 bench had not settled
     - serious
     - each bench ends where its own figures allow. With the loop kept, out_cm
       settles up to 320.2 ns after the LO's start, so the benches that start the LO
       at t = 0 keep 700 ns; the function bench ends at 1.95 us
     - benches/bench_length.py on long band1900 runs at four corners (design notes
       1.6); the settled_1900 row
   * - IR-8
     - the faster loop and the pair both assumed a half-width RF pair
     - serious
     - attempts 11 to 13 used the half-width pair with Cc scaled, and it lowered the
       intercept (-10.80 dBm at 80 um on the schematic). The start-up fix does not
       need it. The pair keeps the full-width RF pairs, and its lower gain at 2140 MHz
       reads 11.43, 12.20 and 10.39 dB at tt, ss_cold and ff_hot, 1.2 to 1.5 dB under
       the single mixer's band2140 (sign-off run of the pair's configuration, commit
       459ebcb)
     - design notes 2.3, 1.6 and 1.7; iq_function_corners
   * - IR-9
     - the merged netlist could not be built from a clean clone
     - moderate
     - the extraction configuration lies outside signoff/ and names no extracted
       file, and make builds build/merged from the layouts ahead of every signoff run
     - a clean-clone .ci/run; tests/test_merge_fingers.py
   * - IR-10
     - the pair's new logic had no planted fault
     - moderate
     - cal_done raised when either search is done is the planted fault
       iq_done_either, which iq_logic_bench catches through the pair's Icarus
       testbench. The offset sweep in ngspice cannot catch it, because both searches
       start and end on the same clock edge there (design notes 5.7). The LO buffer's
       slip, the Q chain fed from the filter's I outputs, is the planted fault
       lobuf_q_from_i, which lobuf_quad_error catches
     - the two [[fault]] entries of signoff/slamixcal_iq.toml in every sign-off run;
       both caught in the clean-clone sign-off run of commit 7edecf7 (587 failures,
       and -90 degrees at every corner)

10. Findings on the signed-off pair and datasheet
=================================================

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Item
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - PG-1
     - pair's 2140 MHz gain 8.76 dB at ff, bcs, 85 C, 1.08 V
     - serious
     - 120 um RF pairs, 800 Ohm bleed, cascoded LO tails: at least 10.08 dB at
       every crossing
     - iq_gain_hot_low; doc/pair_crossings.rst
   * - DS-1
     - datasheet overstated: IIP3 short only at ss_cold, start-up figures without
       their 1 us ramp, trim residual centred
     - minor
     - statements corrected; circuit unchanged
     - pending iip3 row; datasheet sections 4, 6.1 and 12
