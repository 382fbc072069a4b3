======================================
slamixcal design notes
======================================

Each entry is a design failure met while building the first transistor cut or while
bringing it to every corner, with its cause and the fix that was made, or the attempts
made where it stays open. Figures come from schematic runs at the typical corner
unless the entry says otherwise.

1. Common-mode loop
===================

1.1 Error amplifier input pair in triode
----------------------------------------
The first error amplifier had an NMOS pair at out_cm, about 0.29 V below VDD, with a
PMOS mirror load of w=4u l=1u. The mirror's VSG of 0.62 V put the pair's drains below
its sources plus VDSAT, so the pair ran at a VDS of 70 mV and the loop gain was 6 dB,
with out_cm 27 mV off its reference. The loads were widened to weak inversion and given
the same 75 mV of source degeneration as the correction source, so the amplifier's
output sits at the mirror's level without a systematic offset. The loop gain is now
30 to 36 dB at the three corners.

1.2 Correction range across corners
-----------------------------------
With a fixed base current of 37.5 uA into the RF-pair replica, the correction current
had to span 8 to 40 uA over the corners, and the amplifier's output left its range at
ss_cold and ff_hot (loop gain 15 dB, 12 to 18 mV error). The base current was removed,
so the correction source feeds the replica alone and spans 50 to 88 uA. The source is
sized as 14 load devices, so it carries its ss_cold current at zero input offset.

1.3 Reference sink error
------------------------
The reference branch (VDD less 0.3 mA through the RL replica) drew 27.9 uA where 25 uA
was meant, because its mirror device sat at a VDS of 0.89 V against 0.41 V on the
reference diode. A cascode biased from two stacked diodes now holds the sink at the
diode's VDS, and it carries 25.06 uA.

1.4 Phase margin with a large gate resistor
-------------------------------------------
Raising the RF gate-bias resistors Rb to 10 kOhm with 8 pF coupling capacitors put a
pole at 1.7 MHz in the loop, and the phase margin fell to 45 degrees. Rb went back to
2 kOhm (pole near 7 MHz, 0.2 dB of gain) and the compensation capacitor grew to 15 pF.
The margin is 66.6 to 68.2 degrees at the three corners, the LO held in one state
included (stability bench).

1.5 Correction range at the crossings
-------------------------------------
After the bias change of note 2.6 the RF pair needs 1.0 to 1.6 mA a side over the
corners and crossings, while the correction source was sized as 14 load devices for
87 uA into the replica at the earlier ss_cold point. At ss with bcs passives, -20 C and
1.08 V, with the LO off, the loop then settled 21.4 mV from its reference (startup
bench, crossing run), and at ff with bcs passives, -20 C and 1.32 V it read 8.9 mV. The
source is now 20 load devices (160 um, 600 Ohm of degeneration), which brings the error
to 2.4 and 0.9 mV there and to at most 2.6 mV at every corner and crossing, with a
phase margin of 64.9 to 70.5 degrees (startup and stability benches, schematic).

1.6 Start-up and LO settling of the loop (open)
-----------------------------------------------
With the design of commit c2a62b0 the loop settled 434.6 to 887 ns after VDD reached 90%
and 172 to 317.5 ns after the LO's start, and every whole-IP bench was made long enough
for it. The start-up was slew-limited. During the supply ramp XCcomp holds the ota node
at a fixed step below VDD, so XMcorr is still off when the ramp ends, and at ss_cold the
ota node must then fall by about 0.35 V. The 12.5 uA tail moved it at 0.8 V/us into 15
pF. When the LO starts, V1 rises and out_cm falls by about 120 mV within 20 ns
(band1900, ss_cold), which the loop took back at a unity-gain frequency of 2 MHz.

The first attempt made the error amplifier two of the former units in parallel (m=2 on
every device, 25 uA in the tail), so its operating point and its output level against
XMcorr were unchanged and its transconductance doubled. XCcomp was 10 pF in series with
a 1.5 kOhm rppd resistor. The slew rate was 2.5 V/us and the unity-gain frequency 5.0
to 5.2 MHz at the three corners. It met both settling targets, but raised the IM3 of
the two-tone bench by more than 2 dB, and it was not kept (see the end of this note).

Doubling the amplifier with 15 pF and no series resistor put the unity-gain frequency at
3.5 to 3.7 MHz, where the phase margin fell to 50.0 to 55.4 degrees (stability bench,
schematic, trial sizes). The second pole of the loop is not the RF gate pole alone. The
replica diode's resistance, 1/gm of XMrrep or about 0.75 kOhm, adds to Rb while the
coupling capacitors charge, so the pole lies at 1/(2 pi Cc (Rb + 2/gm)), near 5.5 MHz
with the 8 pF coupling capacitors. XRcomp puts a zero near 10 MHz in the compensation
branch, which gives the phase back. With 15 pF and the zero the start-up at ss_cold
still took 413 to 453 ns for series resistors of 1.05 to 2.0 kOhm (startup bench,
schematic, trial sizes), so the capacitor went down to 10 pF.

The table gives the loop's figures before the change (commit c2a62b0) and after it at
each corner (startup, stability and band1900 benches, schematic). The start-up time is
the one of the startup bench (5 mV). The LO settling time is lo_settle_ns of the band
benches' post: the time from the LO's start until out_cm's mean over each LO period
stays within 2 mV of its mean over the gain window.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, before / after
     - tt
     - ss_cold
     - ff_hot
   * - start-up, 5 mV (ns)
     - 641 / 227
     - 887 / 259
     - 434.6 / 206.2
   * - start-up, 2 mV (ns)
     - 673 / 289
     - 907 / 385
     - 484.6 / 248.2
   * - settling after the LO's start, 2 mV (ns)
     - 283.6 / 151.5
     - 317.5 / 162.3
     - 172.0 / 141.8
   * - phase margin (degrees)
     - 67.1 / 65.5
     - 64.8 / 66.1
     - 69.5 / 65.2
   * - unity-gain frequency, LO off (MHz)
     - 2.05 / 5.09
     - 2.02 / 5.01
     - 2.06 / 5.17
   * - final error against the reference (mV)
     - -0.67 / -0.68
     - -0.44 / -0.44
     - -1.06 / -1.06

With the core and DAC extracted (the same benches through signoff/slamixcal.toml without
the schematic option) the new loop settles 227, 259 and 206.3 ns after the supply ramp
and 153.6, 163.3 and 142.9 ns after the LO's start at tt, ss_cold and ff_hot, with 64.7,
65.2 and 64.3 degrees of phase margin.

The 2 mV start-up figures come from the same startup runs, read by hand from their
rawfiles. The last 2 mV after the supply ramp follow vb_lo, which settles with a time
constant of about 100 ns at ss_cold, and V1 with it. That bias lies outside the loop.

The same amplifier was run with a trial core of half the RF-pair width (w=80u ng=16,
coupling capacitors of 4 pF, Rd of rsil l=48u for about 1.4 times the RF current,
XMrrep one finger and XMcorr and XRcorr 1.4 times wider). The table gives its figures
before and after the amplifier's change (same benches, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, before / after
     - tt
     - ss_cold
     - ff_hot
   * - start-up, 5 mV (ns)
     - 499 / 231
     - 707 / 308.9
     - 328.6 / 198.1
   * - settling after the LO's start, 2 mV (ns)
     - 160.1 / 70.1
     - 154.2 / 77.1
     - 175.2 / 67.4
   * - phase margin (degrees)
     - 73.0 / 78.2
     - 71.1 / 78.9
     - 75.2 / 77.6
   * - final error against the reference (mV)
     - -1.13 / -1.13
     - -0.96 / -0.97
     - -1.24 / -1.24

At the six crossings (startup, stability and band1900 benches through
benches/crossings.toml, schematic) the loop settles 185 to 275.9 ns after the supply
ramp and 119.7 to 203.8 ns after the LO's start, holds its reference to 2.6 mV and keeps
65.1 to 68.1 degrees of phase margin. With the trial core the start-up takes 177 to 327
ns, the error is at most 3.1 mV and the margin 77.3 to 80.9 degrees (startup and
stability benches).

With the zero, the stability bench's injected loop gain rises again above 40 MHz and
crosses 0 dB upward between 500 and 900 MHz, because the 20 kOhm sense divider drives
the amplifier's input capacitance through the injection source. A current injection at
the same point, combined with the bench's voltage injection (hand runs, schematic, LO
off), gives the true loop gain. It falls to about -74 dB at 900 MHz and passes -180
degrees near 75 MHz at about -30 dB at each corner, so the bench's first falling
crossing is the one that counts.

The faster loop was then run through the iip3 bench, and it read -10.89 dBm at tt and
-12.45 dBm at ss_cold (core and DAC extracted, merged netlists, slopes 2.96 and 2.93)
against -8.14 and -10.05 dBm before. One -36 dBm two-tone transient of the iip3 bench at
tt told the causes apart: the loop of commit c2a62b0 read -8.14 dBm on the unmerged and
-8.20 dBm on the merged netlists, and the faster loop -10.96 dBm on the schematic. The two
tones lie 5 MHz apart. The pseudo-differential RF pair's second-order current is common
to both sides, so out_cm carries the 5 MHz beat of the two tones. A loop with gain at 5
MHz moves vb_rf with that beat, the RF pair's gm follows it, and the wanted IF tones at
45 and 50 MHz gain sidebands at 40 and 55 MHz, the IM3 frequencies. The table gives the
attempts, each with one -36 dBm two-tone transient at tt and the band1900 bench at
ss_cold (schematic).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Error amplifier
     - IIP3 at tt (dBm)
     - LO settling at ss_cold (ns)
   * - 12.5 uA, 15 pF, no zero (commit c2a62b0, merged netlists)
     - -8.20
     - 317.5
   * - 25 uA, gm doubled, 10 pF with 1.5 kOhm (first attempt)
     - -10.96
     - 162.3
   * - 25 uA, degeneration doubled (gm 1.2 times), 15 pF, no zero
     - -8.92
     - 271.2
   * - same, 15 pF with 1.5 kOhm
     - -9.68
     - 184.9
   * - 25 uA, gm doubled, 20 pF with 1.5 kOhm
     - -9.96
     - 199.5
   * - 25 uA, gm doubled, 15 pF with 1 kOhm
     - -10.25
     - 202.7

Every loop that settled within 250 ns of the LO's start lost more than 1.4 dB of IIP3 at
tt, and the one with the least loss still settled in 271 ns. A first-order loop needs a
closed-loop bandwidth of about 2.6 MHz to settle a 120 mV step to 2 mV in 250 ns, which
leaves a loop gain of about 0.5 at the tones' 5 MHz spacing. The amplifier of commit
c2a62b0 is therefore kept, the row on the settling after the LO's start stands unmet in
the pending list, and the benches that start the LO at t = 0 keep the lengths that this
loop needs. The LO settling needs a loop whose gain falls off faster between its
unity-gain frequency and 5 MHz. The start-up from the supply ramp was slew-limited and
not limited by the loop's bandwidth, and note 1.7 gives its fix.

1.7 Compensation capacitor split between the rails
--------------------------------------------------
The start-up of 1.6 was slow because XCcomp, tied to VDD alone, carried the ota node up
with the supply ramp, so that XMcorr was still off when the ramp ended and the
amplifier had to slew the node 0.35 to 0.6 V down at 0.8 V/us (final ota level 0.654,
0.474 and 0.854 V at tt, ss_cold and ff_hot, startup bench with ota saved, schematic).
The 15 pF is now split into 7.5 pF to VDD and 7.5 pF to VSS, so the node ends the ramp
near mid-supply, where XMcorr already conducts. In the small signal both halves sit on
an AC ground, so the loop, its phase margin (67.1, 64.8 and 69.5 degrees at tt, ss_cold
and ff_hot, stability bench, schematic, the same as before) and its gain at the tones'
5 MHz beat are unchanged, and so is the settling after the LO's start. The benches
hold VDD ideal, so the change in supply rejection at the ota node was not simulated.

A first trial with the two halves at 10 pF each (20 pF in all) read 479 ns at ss_cold,
and splits of 0.45 and 0.55 at 20 pF read 485 and 495 ns, because the larger capacitor
lowered the unity-gain frequency. At 15 pF in all the table gives the start-up time, the
time from VDD at 90% until the load nodes' mean stays within 5 mV of its final value
(startup bench with its 1 us ramp, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Split, to VDD and to VSS
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
   * - 15 pF and none (before)
     - 641
     - 887
     - 434.6
   * - 7.5 pF and 7.5 pF (kept)
     - 319.2
     - 364.7
     - 315.7
   * - 6.75 pF and 8.25 pF
     - 326.2
     - 371.2
     - 324.9
   * - 8.25 pF and 6.75 pF
     - 318.2
     - 372.9
     - 313.1

At the six crossings the kept split settles in 249 ns (ff, bcs, -20 C, 1.32 V) to 546.5
ns (ss, wcs, 85 C, 1.08 V), with the loop within 2.6 mV of its reference (startup bench
through benches/crossings.toml, schematic). With the function bench's 0.2 us ramp the
loop settles 581.5 ns after VDD reaches 90% at ss_cold (startup bench with ramp=0.2u,
schematic), so the reset's minimum length after the supply ramp is now 0.8 us, down
from 2 us, and the function bench releases rst_n 0.83 us after VDD reaches 90% and
ends at 1.95 us instead of 3.1 us. At tt the shortened bench read 13.66 dB and a
trimmed offset of 0.0131 mV (sign-off run of commit cf12329), and the bench with its
former release at 2.03 us and 3.1 us read 13.66 dB and 0.0174 mV on the same design
(signoff sim of a copy of commit 69a2289 with the former deck, core and DAC extracted).

2. Gain and linearity
=====================

2.1 Gain short of the target
----------------------------
The first core (RF pair w=80u, Rd 1.25 kOhm, Cc 4 pF, sense resistors 20 kOhm, RL 930
Ohm) gave 11.4 dB at the load nodes at 1900 MHz, about 9.8 dB at the IF pins. A run
that saved the device currents split the loss: the gate saw 0.94 of the source, the
RF pair's effective gm was 9.6 mS once the LO lifted V1, 0.84 of its signal current
reached the quad, and the quad commutated 0.91 of the ideal 2/pi. The RF pair was
doubled to 160 um, Cc went to 8 pF, the sense resistors to 40 kOhm and Rd to 1 kOhm.
The load drop then went from 0.28 V to 0.35 V (RL 1.06 kOhm at 0.33 mA), which the
follower's headroom allows (sink margin 235 mV at typical, power bench).

2.2 Quad width against IM3
--------------------------
At 45 um the quad's devices gave IM3 of -62.5 dBc at -40 dBm a tone. Saved currents
showed the RF pair alone at -69 dBc, so most of the distortion came from the quad's
current split and commutation. At 30 um the IM3 fell to -64.2 dBc for 0.14 dB of
gain, so the quad is 30 um.

2.3 IIP3 at the slow corner (open)
----------------------------------
The first whole sign-off run gave -7.36 dBm at tt but -10.46 dBm at ss_cold, against a
row of -9 dBm. The bias change of 2.4 lowered the gain at ss_cold by 0.8 dB and moved
IIP3 only to -10.43 dBm (iip3 bench at ss_cold, slope 3.02). Two-tone runs at -40 dBm a
tone at ss_cold then tried the levers that the operating point offers, each against
the gain at 2140 MHz at ff_hot, where the row keeps the least room. The table gives
each attempt (schematic, whole IP).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Change from the bias of 2.4 with V1 at 0.45 V
     - IIP3 at ss_cold, -40 dBm a tone (dBm)
     - gain_2140 at ff_hot (dB)
   * - none
     - -10.36
     - 11.21
   * - quad 20 um in place of 30 um
     - -10.23
     - not run
   * - reference drop raised to 0.40 V (more quad current)
     - -11.62
     - not run
   * - reference drop lowered to 0.30 V (less quad current)
     - -10.20
     - not run
   * - V1 at 0.40 V in place of 0.45 V
     - -10.11
     - not run
   * - V1 at 0.35 V (kept, see 2.4)
     - -10.01
     - 11.55
   * - RF pair 120 um in place of 160 um
     - -9.98
     - 10.97
   * - RF pair 100 um
     - -9.42
     - 10.75
   * - RF pair 100 um, quad 20 um, V1 0.40 V
     - -9.10
     - 10.56
   * - RF pair 100 um, quad 20 um, V1 0.35 V
     - -9.13
     - 10.75

More quad current made IIP3 worse, and less current or a lower V1 helped a little, so
at 1.08 V the quad's drain-source headroom is one limit and its current is not. A
narrower RF pair helped most. At -20 C the 160 um pair runs at a gm/ID of 14.6, close
to weak inversion, where an exponential device's input intercept is a few times nVT
at the gate, and a narrower pair raises the overdrive. Both levers cost gain at ff_hot,
and the best attempt (-9.10 dBm, still short of the row) left the 2140 MHz gain at
10.56 dB, under the 11 dB that the schematic must keep for extraction. The design
therefore keeps the sizes of 2.4. With V1 at 0.35 V the iip3 bench reads -10.06 dBm at
ss_cold (slope 3.01, schematic), and the row stands in the pending list. The bias
change of 2.6, made for the 2140 MHz gain at low supply and heat, raised the gain at
ss_cold by about 0.8 dB, and the sign-off run of commit 217d839 reads -10.95 dBm there
(slope 2.71, core and DAC extracted) and -8.37 dBm at tt. With the 640 um followers of
4.6 and the 10 ps step of 3.10, the sign-off run of commit 3dac0c5 reads -10.05 dBm at
ss_cold (slope 2.99), -8.14 dBm at tt and -7.65 dBm at ff_hot.

Attempts 11 to 19 first spent power on the RF pair's overdrive, with the added current
taken from Rd so that the quad and loads keep theirs, and then tried the levers left
in the core and the bias block. Each was judged against the 2140 MHz gain at ff with
bcs passives, 85 C and 1.08 V, where the drawn core keeps 0.38 dB over its 10 dB
limit (note 4.6). With the sizes of 2.6 the iip3 bench reads -10.20 dBm at ss_cold
on the schematic (slope 3.01) and band2140 reads 12.30 dB at ff_hot and 11.05 dB at
that crossing (schematic). Each change below is made from the sizes of 2.6. The loop
settled in every run (out_cm within 0.31 mV from one window to the next), but the
startup and stability benches were not run on any attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 46 16 16 16

   * - No.
     - Change
     - IIP3 at ss_cold, dBm (slope)
     - band2140 at ff_hot (dB)
     - band2140 at the crossing (dB)
   * - 11
     - RF pair 80 um (16 fingers), Rd 600 Ohm, Cc 4 pF, replica one 5 um finger,
       correction source 30 loads with 400 Ohm
     - -10.80 (2.99)
     - 12.28
     - 10.98
   * - 12
     - as 11, RL 1.18 kOhm
     - -11.39 (2.99)
     - 12.80
     - 11.48
   * - 13
     - RF pair 100 um, Rd 750 Ohm, Cc 5 pF, replica one 5 um finger
     - -10.57 (2.99)
     - 12.34
     - 11.05
   * - 14
     - RF pair 160 um kept, Rd 600 Ohm, replica three fingers, correction source as 11
     - -11.68 (2.93)
     - 13.45
     - 12.15
   * - 15
     - RF pair 100 um, Rd 1 kOhm kept, Cc 5 pF, replica one 5 um finger, correction
       source 15 loads with 900 Ohm
     - -9.57 (2.99)
     - 11.71
     - 10.45
   * - 16
     - V1 replica 10.7 kOhm (0.28 V) in place of 8.5 kOhm
     - -10.12 (3.05)
     - 12.15
     - 10.86
   * - 17
     - RL 0.95 kOhm in place of 1.06 kOhm, so 11% more quad current at the same drop
     - -9.70 (2.96)
     - 11.85
     - 10.64
   * - 18
     - RF pair 120 um, Cc 6 pF, Rb 2.7 kOhm, replica 7.5 um
     - -9.82 (2.98)
     - 12.03
     - 10.78
   * - 19
     - Rd 1.25 kOhm in place of 1 kOhm
     - -9.52 (3.03)
     - not run
     - 10.53

The budget terms of each attempt are given below (budget bench at the three corners
and at the crossing, LO held, schematic). The RF current and gm/ID are those of one
RF device at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 14 14 14 13 13 13 13

   * - No.
     - RF current (mA), gm/ID
     - share, ss_cold
     - share, crossing
     - budget tt (dB)
     - budget ss_cold (dB)
     - budget ff_hot (dB)
     - budget crossing (dB)
   * - 2.6
     - 1.03, 16.3
     - 0.700
     - 0.688
     - 14.09
     - 15.06
     - 13.22
     - 12.08
   * - 11
     - 1.51, 11.5
     - 0.637
     - 0.630
     - 13.85
     - 14.60
     - 12.95
     - 11.73
   * - 12
     - 1.47, 11.6
     - 0.623
     - 0.616
     - 14.24
     - 15.00
     - 13.36
     - 12.11
   * - 13
     - 1.27, 13.2
     - 0.671
     - 0.662
     - 13.94
     - 14.77
     - 13.07
     - 11.86
   * - 14
     - 1.51, 14.5
     - 0.613
     - 0.604
     - 15.01
     - 15.94
     - 14.12
     - 12.91
   * - 15
     - 1.03, 14.1
     - 0.717
     - 0.705
     - 13.40
     - 14.25
     - 12.53
     - 11.38
   * - 16
     - 0.97, 16.5
     - 0.710
     - 0.700
     - 13.92
     - 14.81
     - 13.11
     - 11.92
   * - 17
     - 1.07, 16.2
     - 0.712
     - 0.698
     - 13.73
     - 14.68
     - 12.84
     - 11.73
   * - 18
     - 1.03, 15.0
     - 0.711
     - 0.699
     - 13.74
     - 14.64
     - 12.88
     - 11.73
   * - 19
     - 0.88, 17.1
     - 0.732
     - 0.719
     - 13.65
     - 14.63
     - 12.79
     - 11.69

Budget runs with RF channels of 0.15 and 0.18 um (80 to 240 um wide) moved the RF
pair's gds at ss_cold by about 5% at most and lowered gm, so none of them was
simulated further. No attempt reached -9 dBm. More overdrive made IIP3 worse at every
width (attempts 11 to 14), and every change that raised it (15 to 19) lowered the 2140
MHz gain at the crossing, by 0.19 to 0.60 dB for 0.08 to 0.68 dB of IIP3. The best
trade, attempt 18, gave 1.4 dB of IIP3 for each dB of that gain, while the drawn core
has 0.38 dB there and the row needs 1.2 dB more. Note 2.7 gives the cause. The sizes
of 2.6 stood until the repair of the pair's gain (6.4), which narrowed the RF pair, and
the row stays in the pending list.

2.4 Gain spread over corners
----------------------------
The first cut moved 3.8 dB over the corners at 1900 MHz (14.26 dB at ss_cold, 12.24 dB
at tt, 10.46 dB at ff_hot). V1 was a fixed drop below VDD and the reference of the
common-mode loop was an rppd drop, so the loop held the quad at a fixed 0.3 mA. The RF
pair then took I(Rd) plus 0.3 mA, its gm/ID in moderate inversion fell as 1/T, and RL
followed rppd, so both terms moved the gain the same way at each extreme.

Two changes in the bias block halve the spread. V1 is now held at a fixed level above
VSS by an rppd replica carrying 25 uA, so I(Rd) = (VDD - V1)/Rd follows rsil and the
supply and no longer the quad's gate drive. The loop's reference drop is a 14 kOhm rsil
resistor at 25 uA, so the quad current is this drop over RL and follows rsil over rppd,
which takes the wcs and bcs load swing out of the quad's IR drop. Moving Rd into rppd
would also track the loads, but the specification places Rd in rsil.

With the replica at 0.45 V (18 kOhm) the band1900 bench (schematic) gave 13.44 dB at
ss_cold, 12.17 dB at tt and 11.39 dB at ff_hot, a spread of 2.05 dB. The review of the
change (design review record, BR-2 and BR-3) then showed two faults of that level. The
mirror that feeds the quad replica sits under vb_lo, which was about 1.0 V at ss_cold,
and its VDS less VDSAT read -120 mV there (budget bench). At 85 C and 1.08 V the rsil
reference drop grows while V1 does not, and the quad is left under 0.15 V of VDS, so
the 2140 MHz gain at ff, 85 C, 1.08 V with wcs passives read 8.83 dB (crossing run).
The replica is now 14 kOhm, which holds V1 at 0.35 V with the LO off. That crossing
then read 10.33 dB, and the band1900 bench gives 13.72 dB at ss_cold, 12.60 dB at tt
and 11.72 dB at ff_hot, a spread of 2.00 dB, for 4.35 mW at tt. The mirror's margin
at ss_cold was still -70 mV. Note 4.5 gives its fix, and note 2.6 the later change of
V1 and of the quad current.

2.5 Gain budget at 1900 MHz
---------------------------
The budget bench holds the LO in one state and reads the conversion path term by term
from the operating point and two AC points: the gate divider at 1900 MHz, the RF pair's
gm, the share of its signal current that reaches the on quad device against the RF
pair's own output conductance and Rd, the load at 45 MHz, and the follower. With the
ideal commutation factor 2/pi the product is the held-LO budget. The table gives each
term at the three corners (budget bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Term
     - ss_cold
     - tt
     - ff_hot
   * - gate divider at 1900 MHz
     - 0.904
     - 0.901
     - 0.895
   * - RF pair gm (mS)
     - 15.13
     - 15.07
     - 15.44
   * - RF pair gds (mS)
     - 0.84
     - 1.00
     - 1.12
   * - 1/Rd at the operating point (mS)
     - 1.04
     - 1.01
     - 0.99
   * - quad input conductance (mS)
     - 4.51
     - 4.56
     - 4.56
   * - share reaching the quad
     - 0.705
     - 0.694
     - 0.683
   * - load at 45 MHz (kOhm)
     - 1.016
     - 0.927
     - 0.848
   * - follower
     - 0.820
     - 0.826
     - 0.828
   * - budget with 2/pi (dB)
     - 14.18
     - 13.24
     - 12.50
   * - band1900 gain (dB)
     - 13.72
     - 12.60
     - 11.72

The RF pair's output conductance takes as much signal current as Rd, so the two
together lose about 30% of the RF current before the quad. gm now holds within 3% over
the corners, and the remaining spread comes from the load at 45 MHz (1.6 dB), which
follows RL in rppd, and from the commutation, which falls short of 2/pi by 0.5 dB at
ss_cold, 0.6 dB at tt and 0.8 dB at ff_hot. A longer RF pair would lower gds but adds
gate capacitance at the RF, so the channel stays at 0.13 um. The table comes from the
budget bench (make budget, schematic) and the band1900 bench, with V1 at 0.35 V.

2.6 Gain at ff, 85 C, 1.08 V with bcs passives
-----------------------------------------------
At this crossing the 2140 MHz gain read 10.23 dB on the schematic (crossing run) and
9.54 dB with the core and DAC extracted (band2140 through benches/crossings_drawn.toml,
one run). V1 is fixed above VSS, so I(Rd) = (VDD - V1)/Rd falls with the
supply while the loop holds the quad current, and the RF pair's gm fell from 15.4 mS at
ff_hot to 13.5 mS at the crossing. Two changes in the bias block raise the RF current
without touching the core. The V1 replica was lowered from 0.35 V to 0.22 V (8.5 kOhm),
which adds about 0.13 mA a side of bleed current at every corner and is the larger
share at 1.08 V, where VDD - V1 is smallest. It also gives the quad about 0.1 V more
VDS. The loop's reference drop was raised from 0.35 V to 0.385 V (15.4 kOhm rsil), so
the quad and loads carry 10% more, which raises both the RF current and the quad's
input conductance.

The table gives the budget terms at the crossing for each step (budget bench with the
crossing corners added, hand runs, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Term
     - V1 0.35 V, drop 0.35 V
     - V1 0.22 V, drop 0.35 V
     - V1 0.22 V, drop 0.385 V
   * - V1 with the LO held (mV)
     - 454
     - 348
     - 339
   * - RF pair gm (mS)
     - 13.46
     - 14.57
     - 15.02
   * - RF pair gds (mS)
     - 1.02
     - 1.24
     - 1.29
   * - quad input conductance (mS)
     - 4.78
     - 4.67
     - 5.03
   * - share reaching the quad
     - 0.704
     - 0.676
     - 0.687
   * - load at 45 MHz (kOhm)
     - 0.832
     - 0.842
     - 0.837
   * - follower
     - 0.806
     - 0.806
     - 0.805
   * - budget with 2/pi (dB)
     - 11.25
     - 11.64
     - 11.99
   * - band2140 gain (dB)
     - 10.23
     - 10.68
     - 10.94

The RF pair's output conductance rises as V1 falls and takes back about half of what
the added gm gives. V1 at 0.19 V added only 0.07 dB more at the crossing (budget 12.06
dB, band2140 11.00 dB) for 30 mV less VDS on the RF pair, so 0.22 V is kept. The quad
current cannot rise much further, because the load nodes, and with them the IF pins,
sit lowest at ss_cold, where the follower's sink keeps 76.5 mV of margin.

The results of the new bias are given below (schematic unless marked).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - before
     - after
   * - band2140 at ff, 85 C, 1.08 V, bcs (dB)
     - 10.23
     - 10.94
   * - same, core and DAC extracted (dB)
     - 9.54
     - 10.27
   * - band2140 at ff, 85 C, 1.08 V, wcs (dB)
     - 10.33
     - 11.50
   * - band2140 at tt, ss_cold, ff_hot (dB)
     - not rerun, 11.55 at ff_hot
     - 13.21, 14.28, 12.20
   * - band1900, band960 at ff_hot (dB)
     - 11.72, not rerun
     - 12.36, 12.83
   * - iip3 at tt (dBm)
     - not rerun
     - -8.04 (slope 2.99)
   * - power at tt (mW)
     - 4.35
     - 4.69
   * - IF level and sink margin at ss_cold
     - 0.292 V, 101.6 mV
     - 0.268 V, 76.5 mV
   * - loop_stability at tt, ss_cold, ff_hot (deg)
     - not rerun
     - 71.1, 69.1, 73.0
   * - loop_startup at tt, ss_cold, ff_hot (ns)
     - not rerun
     - 599, 985, 423
   * - loop_target at tt, ss_cold, ff_hot (mV)
     - not rerun
     - 2.72, 2.61, 2.67
   * - LO mirror margin at ss_cold (mV)
     - 19
     - 152

The loop's static error grew to about 2.7 mV, because the correction source must now
feed a larger replica current. band960 and band1900 at tt and ss_cold were not rerun.
Their margins there exceed those at ff_hot, and both bias changes raise the gain at
every corner. With the LO off, V1 now sits at 0.21 to 0.23 V at 1.08 V, under the 0.25 V
of the bias plan (slamixcal architecture, section 3), and the quad carries 0.36 mA a
side at tt against 0.3 mA there. The review of this change is section 7 of the design
review record.

2.7 Quad current at the envelope peak
-------------------------------------
Section 9 of the slamixcal architecture took the RF pair near weak inversion as the
limit of the intercept at ss_cold. A hand run of the iip3 bench's transient at -32 dBm
a tone, with the device currents saved (schematic, sizes of 2.6), shows otherwise. The
table gives the IM3 of each signal along the path, the wanted tones' amplitudes being
the reference.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Signal
     - ss_cold (dBc)
     - tt (dBc)
   * - RF pair's differential drain current
     - -54.6
     - -55.7
   * - signal current into the quad (RF)
     - -50.0
     - -51.4
   * - quad output current (IF)
     - -45.2
     - -48.5
   * - load nodes
     - -45.1
     - -48.4
   * - IF pins
     - -43.6
     - -47.7

The RF pair itself stays 9 dB cleaner than the load nodes. Each side of the quad
carries 0.29 mA at ss_cold, and of the RF pair's 147 uA a tone a side, 108 uA reaches
the quad, so at the two-tone peak the side's current fell to 7 uA (0.75 mA at the
other extreme). Near that point the quad's source conductance collapses, the RF
current turns into Rd and into the RF pair's output conductance instead, and
commutation of a nearly starved quad adds the largest step. Each side's signal current
can reach at most its DC current, and the loop holds that current at the load drop
over RL, so the output swing is bounded by the load drop (0.36 V at ss_cold in this
run), and the output intercept with it. The sum of IIP3 and the budget gain at ss_cold
stays between 4.7 and 5.1 dB for every attempt that leaves the bleed current alone (15
to 19), and it falls to 3.6 to 4.3 dB where more current comes through Rd (11 to 14),
because the larger Rd conductance takes a larger share of the signal current at the
starved peaks. The follower adds 1.5 dB of IM3 at ss_cold, where the IF pins sit at
0.284 V and each swings 59 mV a tone.

At a fixed load drop, IIP3 at ss_cold can therefore rise only as the gain there falls.
That gain sits 3.0 dB over the gain at ff with bcs passives, 85 C and 1.08 V (budget),
because RL follows rppd from wcs to bcs and the RF pair's gm/ID falls with heat, and
that crossing holds the 2140 MHz row. With the drawn core at 10.38 dB there, the gain
at ss_cold cannot fall by the 1.2 dB that -9 dBm needs. A larger load drop would raise
the bound, but at ss_cold it also lowers the IF pins, whose sink already has 76.5 mV
of margin at a 60 mV swing (note 2.6), and a drop raised to 0.40 V read -11.62 dBm in
the earlier attempts of 2.3, with the earlier followers. The levers that remain lie
outside the core sizes: a load drop that does not grow at ss_cold, a follower sink
with more room, or a gain that spreads less over the corners. No size change was kept.

3. Benches and tools
====================

3.1 Inline comments in netlists
-------------------------------
Comments after a device written with ``*`` were read by the sign-off netlist reader as
node and subcircuit names. Inline comments use ``$``.

3.2 A second tone that was never there
--------------------------------------
The first IIP3 run showed no 50 MHz tone. The deck set the second RF frequency before
including the common body, whose own default came later and won. Deck parameters now
follow the include.

3.3 Simulator floor at the product frequencies
----------------------------------------------
At reltol 1e-4 a single tone left 2 to 3 uV at 40 and 55 MHz, against products of
about 14 uV at -40 dBm a tone, and the IM3 slope read 3.48. At reltol 1e-5 the floor
is under 1 uV (27.8 dB under the products) and the slope reads 3.11.

3.4 Settling check fooled by the two-tone beat
----------------------------------------------
The first check compared out_cm between the halves of the measurement window. With two
tones the load nodes' mean moves at the 5 MHz beat, so the halves differ by design. The
check now compares the window's mean with that of the window before it.

3.5 One transient for each d_cosim run
--------------------------------------
After reset or alterparam, a second transient prints that the VVP simulation has
already run, leaves the logic's outputs at 0, and still exits 0. Every deck that holds
the SAR runs exactly one transient.

3.6 Unknown outputs in Icarus
-----------------------------
In Icarus 13, ``$isunknown`` on a concatenation returned a stale result and flagged 43
unknown outputs that were not there. The SAR testbench tests the XOR reduction of the
outputs against ``1'bx`` instead.

3.7 IM3 slope bent by the time step
-----------------------------------
At ff_hot the IIP3 bench withheld its figure, because the IM3 slope between -40 and
-36 dBm a tone was 2.67. A ladder of two-tone levels from -48 to -32 dBm at ff_hot
gave slopes of 2.00, 1.81, 2.78 and 2.96 from the lowest step up, and the 40 MHz
product at -40 dBm lay 11 dB under the 55 MHz one, while the single-tone floor run
left only 0.3 and 0.6 uV at the product frequencies. Rerun at -44 dBm with a 5 ps
step, or with reltol 1e-6, the products fell from 3.8 and 6.5 uV to 2.2 and 3.4 uV
and the intercept moved from -8.9 to -6.1 dBm, in line with -6.1 dBm at -36 dBm. The
error is the simulator's own with two tones at the 20 ps step and does not show in the
single-tone floor run. At ff_hot the true products are smallest, because the intercept
is highest there, so the error bent the slope there first. At ss_cold the same ladder
read -10.3 to -10.5 dBm with slopes of 2.99 to 3.02. The bench now drives -36 and -32
dBm a tone, where the products stand at least ten times above that error, and keeps its
floor and slope tests. Moving the levels costs no CPU time, where a 5 ps step would
take four times as long.

3.8 CPU time of the sign-off run
--------------------------------
The clean-clone run of commit f563565 took 295.6 CPU-minutes of user time against the
2.5 CPU-hours aimed at. Read from the file times of its run folders (one thread a
run), the benches of slamixcal.toml took 110 CPU-minutes in cal (15 runs), 84 in
iip3, 45 in function, 38 in the three bands and 3 in power, and the drawn blocks'
configurations took 5 (core) and 9 (DAC). The iip3 bench kept its 20 ps step (10 ps
since note 3.10), reltol 1e-5 (notes 3.3 and 3.7) and its 700 ns: read over the window
that ends at 600 ns, the same rawfiles gave -8.82 dBm at tt instead of -8.13 dBm and a floor 15 dB
higher, so the products have not settled before then. The gain benches would hold
their figures to 0.003 dB at 600 ns, but the drift of out_cm then reads up to 1.3 mV
at ss_cold against the 2 mV allowed, and 1.9 mV at 550 ns, while the drawn core
already reads 1.4 mV at 700 ns at ss with wcs passives, 85 C and 1.08 V, so they
stay at 700 ns as well. The benches whose LO is at
960 MHz (band960, power and cal) now take a 40 ps step, which keeps about 26 steps
in an LO period as 20 ps does at 1900 MHz. band960 then read 0.011 dB less and ran in
under half the time, while cal gave the same codes and offsets within 3 uV at tt (seeds 1
and 2) but only about 7% less time, because the simulator's own error control held its step
near 25 ps. The function bench stays at 20 ps (its gain read 0.04 dB lower at 40 ps
for 6% less time). The cal bench now releases the reset at 412.5 ns instead of 612.5
ns, since the loop is within 2 mV of its end point after about 300 ns from the
operating point, and the offsets moved by under 4 uV at tt. The clean-clone run of
commit 217d839 then took 333.8 CPU-minutes, with the schematic crossing record and two
power runs sharing the machine for its first 28 minutes, so these changes do not
bring the run near 2.5 CPU-hours. Five seeds a corner of the cal bench and three
two-tone runs a corner on the extracted core remain the bulk of it. A third attempt
tried ngspice's KLU solver (``klu`` in the simulator options) on band1900 at tt with
the core and DAC extracted: both runs, side by side on an idle machine, took 4 min 25 s
of user time, so the time goes into the device models and not the matrix solution, and
the options stay as they were. The clean-clone run of commit 3dac0c5, alone on the
machine, took 263.1 CPU-minutes (4.4 CPU-hours), of which the file times of its run
folders give 91 to the cal bench, 69 to iip3 (at the 10 ps step of note 3.10), 51 to
function and 33 to the three bands. With the model bench, the rtl and flow benches
and the three faults on the model's gain row, the clean-clone run of commit f10009b
took 337.4 CPU-minutes (5.6 CPU-hours) and 59.9 minutes of wall time. Each model run
takes about 5 CPU-minutes, most of it the whole-IP run at 1900 MHz, and each fault on
its row reruns it at the three corners. The aim stays open in the pending list with
its figure.

With the merged extracted netlists of 3.11, band960 at 20 ps, and the function bench
released 0.8 us after the supply ramp and ended at 1.95 us (note 1.7), the clean-clone
run of commit cf12329, alone on the machine, took 166.1 CPU-minutes of user time (2.77
CPU-hours) and 28.5 minutes. The file times of its run folders give 52.2 CPU-minutes to
the cal bench, 34.0 to iip3, 15.3 to function, 15.1 to the three bands, 36.9 to the
model bench and its three fault runs, and 10.3 to the drawn blocks' configurations
(benches/cpu_record.py, table in the README). The benches that start the LO at t = 0
(the bands, power, iip3, model) keep 700 ns, and the cal bench its release at 412.5 ns,
because the loop settles up to 320 ns after the LO's start (note 1.6). With the faster
loop of 1.6, band1900 read its gain to 0.001 dB and held settled_1900 within 1.0 mV
over a window ending at 550 ns at tt, ss_cold, ff_hot and ff, wcs, 85 C, 1.08 V
(benches/bench_length.py on 700 ns runs, core and DAC extracted), and the cal bench
released at 312.5 ns gave the offsets of two seeds at tt within 0.001 mV of the 412.5
ns release, but that loop was not kept.

3.9 A mismatch sample that crawled
----------------------------------
In the clean-clone run of commit 9b53e42 the cal bench at ff_hot, seed 1, was still
running after 38 minutes, where the other 14 samples took 6 to 9. The same deck cut to
10 ns took 54 s against 12 s for seed 2, with about the same step, so each step took
many more Newton iterations. Its operating point needed dynamic gmin stepping after a
singular matrix at the node between the two rsil segments of Rd, and its node voltages
lay within 25 mV of seed 2's. With rshunt=1e12 (1 TOhm from every node to VSS, 1 pA a
volt) the 10 ns deck ran in 7.6 s with no singular matrix. Every configuration now sets
it in its simulator options.

3.10 IM3 slope bent at tt by the time step
-----------------------------------------
The clean-clone run of commit 148a717, the first with the 640 um followers of 4.6,
withheld the IIP3 at tt: the products read -9.01 dBm at -36 dBm a tone and -8.19 dBm
at -32 dBm, a slope of 2.57, where the run of commit 217d839 read -8.37 dBm with a slope
of 2.88. Its fifth-order products at 35 and 60 MHz stood at 17 and 19 uV at -36 dBm
(under 1 uV at ff_hot), so the error of note 3.7 had come back at tt, about 20 uV at
the product frequencies, which the single-tone floor run (1.7 and 4.8 uV at 40 and 55
MHz) does not show. Two hand runs of that run folder at tt (core and DAC extracted)
told the causes apart: with
the earlier followers and the 20 ps step the bench read -8.37 dBm and a slope of 2.88
again, and with the 640 um followers and a 10 ps step it read -8.14 dBm, a slope of
3.00 and a floor 44.6 dB under the products, with the fifth-order products at 1.0 and
0.4 uV. The followers do not add IM3; the 20 ps step does, by an amount that moves with
the circuit. The bench now takes a 10 ps step. That run took 21.0 minutes, against 21.6
minutes for the 20 ps run of the sign-off run folder, which shared the machine with
seven other simulations. A 10 ps step did not pay in the other benches: band1900 at tt
took 6 min 3 s against 3 min 24 s at 20 ps, and the cal bench at 20 ps took 5 min 3 s
against 4 min 40 s at 40 ps (tt, seed 1, hand runs side by side).

3.11 Merged extracted netlists
------------------------------
The drawn core and DAC are simulated from netlists in which layout/merge_fingers.py has
merged the parallel fingers of each device into one kit device with m fingers (92 MOS
instances of the core become 7, and 239 of the DAC become 32). The merged extraction
record compares the three bands at the three corners on the merged and the unmerged
netlists (commit e06dd66). The merged runs took 0.36 to 0.48 of the CPU time, and the
gain at 1900 and 2140 MHz moved by 0.024 dB at most. At 960 MHz it moved by 0.026 to
0.043 dB, more than the 0.02 dB expected. A copy of the merged netlist written back out
finger by finger gave the unmerged gain to 0.001 dB, and band960 at tt with a 20 ps step
read 13.671 dB on both netlists, against 13.617 dB merged and 13.660 dB unmerged at 40
ps. The merge is exact, and the 40 ps step of band960 errs more on the merged netlist.
band960 now takes 20 ps, which ran no slower (65 s for 700 ns at tt, merged).

Note that the kit's MOS wrapper replaces both ad and as by its own estimates where as is
0, and Magic writes as=0 on a finger whose node area it has booked on another. In the
unmerged core one dummy on out_p is counted twice that way. The merge sums the areas of
each node over its fingers, so no merged device carries as=0.

The iip3 bench moves more than the gain. A -36 dBm two-tone transient at tt read -8.139
dBm unmerged and -8.203 dBm merged (hand runs of the bench's first level, commit
259f1be), and the sign-off rows read -8.20, -10.19 and -7.63 dBm at tt, ss_cold and
ff_hot on the merged netlists (clean-clone run of commit b685cac, stopped after these
benches) against -8.14, -10.05 and -7.65 dBm unmerged (commit f10009b).

3.12 Time-step control with the logic in the deck
-------------------------------------------------
ngspice lowers trtol from 7 to 1 for the whole circuit as soon as the deck holds an
XSPICE device, which every bench with the SAR in d_cosim does (cal, function and
iq_function), so those benches ran under a truncation-error control seven times
tighter than the band and iip3 benches that sign off the gain. The control variable
xtrtol keeps 7. Each bench was run at tt both ways (signoff sim, core and DAC merged
extracted), as listed below. The codes of the five cal seeds did not move.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench at tt
     - trtol 1 (XSPICE default)
     - xtrtol 7
     - CPU time, trtol 1 and 7
   * - cal, five seeds, offset after trim (mV)
     - 1.283, 2.807, 1.200, 1.297, 0.824
     - 1.257, 2.820, 1.206, 1.297, 0.823
     - 15.2 and 7.5 minutes
   * - function, gain (dB) and trimmed offset (mV)
     - 13.660 and 0.0131
     - 13.669 and 0.0132
     - 4.2 and 3.1 minutes
   * - iq_function, lower gain (dB), phase error (deg), offsets I and Q (mV)
     - 11.460, -0.197, 0.0835 and 0.0550
     - 11.434, -0.174, 0.0840 and 0.0551
     - 29.3 and 19.8 minutes

The cal and function runs with trtol 1 were made at commit b1d2c3c and those with
xtrtol 7 on the same tree with only the xtrtol line added. The iq_function run with trtol 1
is the datasheet curve's run (doc/figures/iq_outputs.py, recorded at commit 6955b1b). The
offsets after trim moved by at most 0.026 mV and the single mixer's gain by 0.009 dB.
The pair's gain moved by 0.026 dB at the 2095 MHz LO, against a margin of 1.4 dB over
its row at tt. The three benches now set xtrtol to 7. The cal times are the user time
of the whole signoff sim command, and the others the span of the single run from its
run folder's file times.

In the clean-clone sign-off run of commit 11fbf7d, 14 of the 15 cal seeds ended within
0.03 mV of their offsets after trim in the run of commit cf12329, which a change of
code (about 0.9 mV) would not allow. Seed 4 at ff_hot ended on code 33 at 0.38 mV
instead of code 32 at 1.33 mV. Its offset before trim, 1.33 mV, lies near one and a
half steps, where the last decision turns on the comparator's own offset, and the
changed time-step control was enough to move that decision. Both codes are within
the row.

4. Blocks
=========

4.1 Follower gain
-----------------
With 160 um followers and 150 uA sinks, Af was 0.797 at ss_cold, because the body
effect, the output conductance and the 1 kOhm, 1 pF load together took about 20% of
gm. The followers are 320 um with 32 um fingers and the sinks carry 100 uA, which gives
Af of 0.825 to 0.827 at the three corners (ifbuf block bench). They were later widened
to 640 um for the sink's headroom (4.6).

4.2 Stimulus offset in the follower bench
-----------------------------------------
The first two-tone runs on the follower put its inputs at 0 V, because a SIN source's
offset overrides its ``dc`` value in a transient. The offset now carries the input
level.

4.3 Comparator memory
---------------------
The first latch reset only its outputs, and during the reset phase its internal nodes
xp and xn stayed at the levels of the last strong decision, so a small input after a
large one of the other sign could be decided by that memory. A 0.15 um by 2 um PMOS
trickle into the tail, on while the comparator is enabled, now lets xp and xn follow
the input within the clock's high phase. The comparator bench (comp.sp, tt) then made
none of its 48 decisions wrongly, with 0.5 mV inputs after 30 mV of the other sign and
0.3 mV inputs of alternating sign, at input common modes of 0.27 V and 0.73 V with 10
mV of LO ripple at the pins. Its input low-pass leaves 0.15 mV of that ripple at the
pair's gates, and the idle current with en low is 3 nA.

4.4 Comparator bench at low supply
----------------------------------
The comparator bench drives its high common mode at 0.73 V with 50 mV of LO ripple
on it. At the 1.08 V crossings (tt 85 C, ss wcs 85 C, ss bcs -20 C) it made 8 to 12
wrong decisions out of 48, all in that run, because the PMOS input pair has no
headroom there. At 1.08 V the followers cannot lift the IF pins above about 0.48 V
(ifbuf bench, 0.32 to 0.47 V over those crossings), so the case lay outside what the
comparator meets in the IP. The high common mode is now 0.73 V or 0.55 V under the
supply, whichever is lower, which keeps 0.73 V at 1.2 and 1.32 V. At ss with wcs
passives, 85 C and 1.08 V (0.53 V) the bench then made none of its 48 decisions
wrongly (hand run of comp.sp with that crossing's models), and none at any of the six
crossings in the crossing run of the final design (doc/crossings.rst).

4.5 LO bias mirror out of saturation
------------------------------------
The 12.5 uA PMOS mirror that feeds the quad replica shared the reference diode, whose
density gives a VDSAT of about 0.22 V. vb_lo is v1rep plus a quad VGS, which at
ss_cold leaves the mirror 0.15 V, so it ran in triode and gave 10.3 uA instead of 12.5
uA (budget bench, schematic, margin -70 mV). The mirror now has a PMOS diode of its
own, fed by a further 12.5 uA leg of the reference mirror, and both are 64 um wide, so
they run in weak inversion with a VDSAT of 0.11 to 0.14 V. The budget bench reads a
margin of 19, 193 and 389 mV at ss_cold, tt and ff_hot, with 12.1 to 14.5 uA in the
mirror. A hand run of the same bench with the crossing corners added read at least 21
mV at every 1.08 V crossing. Because the mirror now delivers its
current, XRv1 was shortened from 26.8 to 25.9 um, which keeps v1rep at 344 to 356 mV
at the three corners.

4.6 Follower sink at ss, wcs, 85 C, 1.08 V
------------------------------------------
The loop's reference is 25 uA through rsil, so its drop, and the load drop with it,
grows with rsil's wcs corner and its temperature coefficient to about 0.52 V at 85 C.
At ss with wcs passives, 85 C and 1.08 V the load nodes then sit near 0.59 V, the IF
pins at 0.220 V, and the follower's sink was left -12.8 mV of VDS over its VDSAT at
the trough of a 60 mV swing (power bench, core and DAC extracted). A reference partly
in rppd would bound the drop, but it also lowers the quad current at ff with bcs
passives, 85 C and 1.08 V, where the 2140 MHz gain of the drawn core kept only 0.29
dB over its limit, so the fix is in the follower instead. The followers are now 640
um (20 fingers of 32 um), which in weak inversion lowers VGS by about n VT ln 2 at the
same 100 uA, and each sink is four devices of 32 um by 1 um instead of two, mirrored
from a diode of two devices (still 50 uA), which lowers the sink's VDSAT from 0.165 V
to 0.148 V at ss and 85 C (a single-device op run of one sink, schematic). At tt a hand
run of the ifbuf block bench (schematic) reads an IF level 24.6 mV higher (523 mV), a VDSAT 14 mV lower, Af 0.837
instead of 0.827, and an input capacitance of 335 fF instead of 174 fF, which at 45
MHz is 10 kOhm, ten times the loads. With the core and DAC extracted (signoff sim on
benches/crossings_drawn.toml, one run each), the power bench at ss, wcs, 85 C, 1.08 V
reads a sink margin of 25.3 mV at an IF level of 0.240 V, and band2140 at ff, bcs,
85 C, 1.08 V reads 10.38 dB, 0.09 dB more than before.

5. Logic and model
==================

5.1 Core snapped under the power ring's size
--------------------------------------------
With a 140 um square die and the core asked from 20 to 120 um, the flow snapped the
core to 99.84 by 94.50 um, under the 100 um that the kit's power ring needs. Both
boxes are now given on the 0.48 by 3.78 um site grid (core 100.80 by 102.06 um at
20.16, 22.68 in a die of 141.12 by 147.42 um), so nothing snaps. The flow bench then
routed the SAR's 78 cells with no violation, with a worst setup slack of 21.50 ns and
a worst hold slack of 0.119 ns over the slow and fast corners with the 5% derate
(``make flow``, routed layout with the flow's own parasitics).

5.2 Model bench
---------------
The first operating-point deck of the model bench reused the band bench's body,
which reads frf and flo from the deck, and ngspice stopped. The block deck now sets
both. ngspice also drops ``let`` vectors when a new ``ac`` plot is made, so each AC
figure is printed straight after its own analysis.

With each code bit read as 0.5 + 0.5 tanh(), the OpenVAF-compiled model summed the six
levels to the true code less one, while each bit alone read correctly. At tt this
happened to cancel the mid-code offset, so the model's offset read 0. The logistic
form 1 / (1 + exp()) gives codes 0 to 63 exactly, and the comparator's enable uses it
too.

A patched copy of the project must run its own circuits. The venv's editable install
pointed at the working copy, so the model bench puts its own root first on the module
path and names the circuits from there.

The first IIP3 fit held the LO at its two peaks (vb_lop and vb_lon at vb_lo +- 0.2 V)
and read -2.6 dBm at tt, far above the two-tone bench's -8.14 dBm. The quad spends a
large share of each period commutating, where the RF pair's signal current divides
between both sides, and that share dominates the third-order term. The bench now sums
the fitted a1 and a3 over 17 LO phases across half a period, which gives -5.96 dBm at
tt (9 phases gave -6.21, 33 gave -5.95). The model is quasi-static and has no
capacitances, so its IIP3 stays about 2 to 3 dB above the transistors'.

With every parameter from its block runs the model's gain lies within 0.044 dB of the
transistors' at 1900 MHz at the three corners (model bench, signoff sim, core and DAC
extracted).

5.3 Faults for the model's gain
-------------------------------
The plan's fault for the model's own gain row made the follower's sinks ten times too
wide. On a patched copy the model bench read 13.09 dB at tt and 14.24 dB at ss_cold,
0.23 and 0.29 dB above the clean design. The tenfold current lowers the followers'
output resistance from 61 to 16 Ohm into the 1 kOhm loads, so the gain rises. A second
slip, the second follower's gate left on in_p, nulls the differential IF, and the
model bench withholds its figures because the followers' transfer has no roll-off to
fit a pole to. Neither is caught, and both stay as listed misses. With the 300 uA
sinks of note 6.4 (w=640u patched in place of w=64u) the sign-off run of commit
04ec400 read 13.54 dB at tt and 14.29 dB at ss_cold against 13.52 and 14.58 dB clean,
the output resistance falling from 47 to 7.4 Ohm at tt, and the reference resistor
drawn a tenth of its length read 8.59 dB at ff_hot, which model_gain_floor catches.
Block runs of the
follower (ifbuf bench at ff, bcs, 85 C, 1.32 V) with a follower length of 1.3 um, a
width of 64 um or one sink's gate on VDD lowered Af only from 0.835 to 0.824, 0.768
and 0.808, because a follower's gain is set by its body effect and the 1 kOhm load's
current dominates the sink's.

The gain is held by the core's current, which the bias block sets. With the loop's
reference resistor drawn a tenth of its length (l=110u), the loop holds the loads'
drop at a tenth of its design value and starves the quad. On a patched copy the model
bench read a model gain of 9.18 dB at tt and 7.82 dB at ff_hot, 0.06 dB from the
transistors', so model_gain_floor catches it. That slip is the fault entry
bias_reference_short.

5.4 Logic bench around the model
--------------------------------
``set rndseed`` in a control block does not seed trrandom, and two identical runs drew
different comparator noise. ``.option seed`` in the deck does, and the rtl and cal200
decks use it.

The first offset sweep cycled the comparator's offset over a sweep of the untrimmed
offset, which left code 24 with no run, and with noise added code 44 moved off as
well. The sweep now steps the offset that the comparator sees, from -35 to +35 mV in
0.25 mV steps (281 runs), and is judged against the codes of the noiseless search.
All 64 codes are reached. The comparator's noise is 0.26 mV rms: a .noise run of the
comparator schematic at tt gives 0.18 mV rms between the input pair's gates, and the
latch is taken to add as much, because its balanced evaluating point is metastable
and has no .noise of its own.

5.5 Calibration over 200 seeds
------------------------------
The model's DAC is the straight line through codes 0 and 63, so its offset at code 32
differs from the operating point's by the DAC's own error there, about 0.1 mV. The
record lists both. In the run of commit feba306, seed 15 gave no figures, because the
comparator's ramp stopped with a time step too small at 2.53 us, and it stood in the
record as a failure. In the rerun at commit fd1d5d4 every seed gave figures. The
difference was not looked into.

5.6 Dummy clock loads in the pair's flow
----------------------------------------
The first flow run on slamixcal_iq_cal stopped at the corner timing, because two
drivers had no routed parasitics. Both were dummy loads (clkload0 and clkload1) that
the clock tree synthesis placed to balance the two SARs' branches. Their outputs are
left open, so the extraction gives them no net. The pair's flow configuration now
passes the flow's own clock tree arguments with ``-dont_use_dummy_load``, and the
single SAR's configuration is unchanged. The pair's configuration includes the SAR's
through the folder of DESIGN_CONFIG, because the flow sets DESIGN_DIR only after it
has read the configuration.

The flow run of commit 1f161d6 (``signoff sim signoff/slamixcal_iq.toml iq_flow
--corner tt``, routed layout with the flow's own parasitics) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - cells
     - 152
   * - router violations
     - 0
   * - worst setup slack, slow and fast corners (ns)
     - 21.555
   * - worst hold slack, slow and fast corners (ns)
     - 0.116

Synthesis merges the two SARs' synchronisers into one pair of flip-flops, because
their inputs are the same, so in the netlist both searches always start on the same
clock edge.

5.7 A done fault that the sweep cannot see
------------------------------------------
In every run of the pair's offset sweep both searches are released on the same clock
edge and end on the same edge, so a cal_done raised when either search is done
behaves exactly as the intended one there. The pair's testbench therefore holds one
SAR's synchroniser in reset for one more cycle in two runs of every three, which is
how two synchronisers could resolve a release near a clock edge. It then checks
cal_done against the later search and never while a comparator is still enabled.
With the fault iq_done_either planted, the testbench reported 587 failures.

5.8 Second search's offsets in the pair's sweep
-----------------------------------------------
The first sweep of the pair stepped the Q offsets as 7 times the run index modulo 35,
and 7 divides 35, so the Q search saw only five offsets in 36 runs. A test of the
sweep found it. The step is now 11, which gives every even millivolt from -34 to +34
mV. In the run of commit 1f161d6 the 36 runs aim at 57 codes over both paths and
reach 50, with no failure and no unknown output (``signoff sim
signoff/slamixcal_iq.toml iq_logic --corner tt``, model of the analog path).

6. LO buffer of the I/Q pair
============================

6.1 Chains that amplified but did not limit
-------------------------------------------
The first cut of the LO buffer had three CML stages a path with pairs of 4 to 16 um
at 200, 300 and 800 uA. Its first-stage pair ran at 94 uA a side and a gm/ID of 9.5,
so each stage gained only 1.6 (4 dB, AC analysis of the lobuf bench's netlist at tt)
and the chain amplified the polyphase filter's output without limiting it. The
filter's imbalance is 0.4 dB at 915 and 2095 MHz at tt and reaches 1.13 dB at
2095 MHz at ss_cold and 1.22 dB at 915 MHz at ff_hot, where the RC product moves with
the passives. The chains passed it on as 0.51 dB of imbalance at ff_hot and turned it
into -0.77 degrees of quadrature error at ss_cold, and the output stages' pole left
0.54 to 0.58 V p-p at the mixers' LO pins at 1855 and 2095 MHz at ff_hot (lobuf bench,
schematic buffer, merged extracted cores).

The pairs are now 16 um in the first two stages and 24 um in the output stages, the
first at a gm/ID near 13, and the first stages' loads drop 0.5 V at full switching.
The second and output stages each take the imbalance down by a factor of about three,
and the output imbalance is under 0.1 dB at every corner. The remaining quadrature
error comes from the first two stages, which turn the filter's imbalance into phase
while they compress it. It is largest at 915 MHz at ff_hot, -0.73 degrees with 1.22 dB
at the filter.

A trial with 7% more area on both sections' capacitors (equal amplitudes at 0.98 and
1.72 GHz at tt) brought the worst error to -0.54 degrees at 915 MHz at ff_hot and the
worst imbalance to 0.115 dB at 2095 MHz at ss_cold, but left the filter 0.63 dB out
of balance at 2095 MHz at tt, beyond the 0.4 dB that the poles near 1.05 and 1.85 GHz
were chosen for. The filter keeps those poles.

6.2 Tail currents that follow the supply
----------------------------------------
With 1.35 mA a path the buffer drew 4.35 mW at ff_hot and 2.95 mW at ss_cold. The
tails' mirror units sat at a VDS of 0.61 V at ff_hot and 0.24 V at ss_cold against
0.29 to 0.41 V on the reference diode, and the units' output conductance moved the
tails by +10% and -9%. The tails were first cut to 1.2 mA a path, which held the
power row with 2% to spare at ff_hot but left the LO at the mixers' pins at 0.677 V
p-p at ff, bcs, 85 C, 1.08 V and 1.008 V p-p at ff, wcs, 85 C, 1.08 V (lobuf bench,
merged extracted cores), both outside the buffer's 0.7 to 1.0 V rows. A DC sweep of one
unit moves it by 4.5% for 100 mV of VDS at 8u/1u, 3.7% at 16u/2u and 2.4% at 16u/4u,
so length alone roughly halves the supply slope at four times the area.

The second and output stages now take their tails from 12u/1u units under 4u/0.25u
cascodes, mirrored from a reference leg of the same two devices at the iref pin, so
each unit sits at the reference's VDS while its tail node keeps about 0.2 V. The
first stages keep plain units, because a cascode there crushed the second stages'
tail node at ss, wcs, -20 C, 1.08 V. The output pairs went from 24 to 16 um, which
puts less drain capacitance on the LO pins, at 750 uA into 585 Ohm, and the second
stages run 325 uA into 1.57 kOhm with 12 um pairs. At ss, wcs, -20 C, 1.08 V the
first stages' drop still leaves the second stages' tail node at 0.10 V with the
inputs balanced, where those tails lose 19%. The mixer references come from an
uncascoded leg, which holds them within 2.5% of their former currents at 85 C and
leaves them 3% to 12% higher at -20 C. The buffer draws at most 3.87 mW at the
corners and crossings below.

6.3 Imbalance and swing at wcs passives and heat
------------------------------------------------
Before the change of 6.2 the lobuf bench missed the buffer's own rows where wcs
passives meet 85 C: 0.202 dB of imbalance at ss, wcs, 85 C, 1.08 V and 0.247 dB at ff,
wcs, 85 C, 1.08 V against 0.2 dB, and 1.008 V p-p at the second crossing against
1.0 V (merged extracted cores; the schematic cores of the crossing record gave 0.214,
0.257 dB and 1.029 V). The wcs passives raise the rppd loads, which lifts the swing,
and move the filter's RC product away from the poles that the sections were sized
for. With the cascoded tails the same runs read 0.096 dB, 0.118 dB and 0.971 V p-p.

The table gives the buffer's figures at the corners and at every crossing of 1.08 and
1.32 V with -20 and 85 C, each process with its own passives, after the change (lobuf
bench at 915, 1855 and 2095 MHz, buffer schematic, cores merged extracted, runs of
``signoff sim`` on a working copy of commit cfaa2aa with the buffer of commit 741b2ab).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Corner or crossing
     - lo_vpp_min (V)
     - lo_vpp_max (V)
     - quad_error (deg)
     - imbalance (dB)
     - power (mW)
   * - tt, 27 C, 1.2 V
     - 0.785
     - 0.866
     - -0.186
     - 0.026
     - 3.43
   * - tt, -20 C, 1.08 V
     - 0.788
     - 0.862
     - -0.195
     - 0.018
     - 3.06
   * - tt, -20 C, 1.32 V
     - 0.797
     - 0.861
     - -0.201
     - 0.015
     - 3.85
   * - tt, 85 C, 1.08 V
     - 0.772
     - 0.892
     - -0.153
     - 0.048
     - 3.05
   * - tt, 85 C, 1.32 V
     - 0.774
     - 0.877
     - -0.185
     - 0.049
     - 3.81
   * - ss, wcs, -20 C, 1.08 V (ss_cold)
     - 0.838
     - 0.944
     - -0.144
     - 0.049
     - 3.03
   * - ss, wcs, -20 C, 1.32 V
     - 0.860
     - 0.940
     - -0.237
     - 0.025
     - 3.82
   * - ss, wcs, 85 C, 1.08 V
     - 0.829
     - 0.983
     - -0.091
     - 0.096
     - 3.02
   * - ss, wcs, 85 C, 1.32 V
     - 0.833
     - 0.956
     - -0.379
     - 0.091
     - 3.78
   * - ff, bcs, -20 C, 1.08 V
     - 0.729
     - 0.782
     - -0.584
     - 0.026
     - 3.09
   * - ff, bcs, -20 C, 1.32 V
     - 0.734
     - 0.781
     - -0.631
     - 0.030
     - 3.87
   * - ff, bcs, 85 C, 1.08 V
     - 0.711
     - 0.807
     - -0.547
     - 0.057
     - 3.09
   * - ff, bcs, 85 C, 1.32 V (ff_hot)
     - 0.717
     - 0.802
     - -0.614
     - 0.067
     - 3.87
   * - ss, bcs, -20 C, 1.08 V
     - 0.736
     - 0.781
     - -0.512
     - 0.020
     - 3.04
   * - ff, wcs, 85 C, 1.08 V
     - 0.813
     - 0.971
     - -0.453
     - 0.118
     - 3.09

At the band edges (880 and 2125 MHz, a copy of the lobuf bench) the swing stays within
0.707 V (ff, bcs, 85 C, 1.08 V at 2125 MHz) and 0.982 V (ss, wcs, 85 C, 1.08 V at 880
MHz), the imbalance within 0.129 dB and the quadrature error within 0.70 degrees at
the crossings run (ss and ff with wcs passives at 85 C and 1.08 V, ss with wcs
passives at -20 C and 1.08 V, ff with bcs passives at 85 C and both supplies, ss with
bcs passives at -20 C and 1.08 V). Over the five mismatch seeds at tt the quadrature
error lies between -0.43 and +0.59 degrees and the imbalance between -0.061 and
+0.106 dB. Every row of the buffer holds there, but the lowest swing keeps only 11 mV
over 0.7 V and the highest 17 mV under 1.0 V. The swing at the hot low-supply
crossings stays under 0.78 V at ff with bcs passives (0.711 V), because rppd spreads
the swing by 1.21 between wcs and bcs at the same supply, and at that crossing the
2095 MHz swing is only about 0.88 of the 915 MHz swing, which no mirror of the
bench's reference can take out.

6.4 Pair's gain at 85 C and 1.08 V
----------------------------------
The pair's lower gain at 2140 MHz read 8.76 dB at ff with bcs passives, 9.18 dB at tt
and 9.99 dB at ss with wcs passives, each at 85 C and 1.08 V (iq_band at commit
cfaa2aa, cores and DACs extracted), where a single mixer kept 10.38 dB. Two causes
were measured at the ff crossing. An AC run with the LO held showed the extracted
gate divider at 0.856 of the source for one core on the 100 Ohm source and 0.750 for
two (1.15 dB), because each core's gate capacitance and its 2 kOhm gate-bias resistors
load the same source. The LO buffer's swing at the mixers' pins fell to 0.677 V p-p,
and band2140 at that crossing (schematic) read 10.65, 11.05, 11.24 and 11.36 dB for
an open-circuit LO of 0.68, 0.8, 0.9 and 1.0 V p-p, so the swing cost about 0.4 dB.

Three attempts were recorded (doc/attempts, pair_gain_1 to pair_gain_3). A 100 um RF
pair on 600 Ohm of bleed met the pair's row but took IIP3 at tt to -9.40 dBm, because
a narrower pair at more current and more Rd conductance lowers the output intercept.
Cross-coupled capacitors that cancel the pair's Miller capacitance made the RF port's
input conductance negative above 1.7 GHz and left the pair at 9.46 dB. The kept design
is a 120 um pair on 800 Ohm of bleed, 6 pF and 3 kOhm at its gates, 300 uA follower
sinks, a 0.4 V loop reference drop, and the LO buffer of 6.2, which lifts the LO at
that crossing from 0.677 to 0.711 V p-p. The pair's lower gain is then at least 10.08
dB at every crossing of 1.08 and 1.32 V with -20 and 85 C at each process's passives,
in every band (doc/pair_crossings.rst, commit b02e769), with 0.08 dB to spare at ff,
bcs, 85 C, 1.08 V and 2140 MHz. The bleed now carries about three quarters of the RF
current instead of two thirds.

The price is linearity. IIP3 at 1900 MHz (core and DAC extracted, iip3 bench) reads
-8.89 dBm at tt (slope 2.96), -10.23 dBm at ss_cold (2.99) and -8.81 dBm at ff_hot
(2.77), against -8.20, -10.18 and -7.57 dBm before. At the crossings it reads as in
the table below (``signoff sim signoff/slamixcal.toml iip3`` with ``--at`` on the
temperature and supply, at the circuits of commit b02e769).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Process and passives
     - -20 C, 1.08 V
     - -20 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - tt, typical
     - -9.99
     - -10.56
     - -9.51
     - -9.16
   * - ss, wcs
     - -10.23
     - -10.31
     - -11.88
     - withheld, IM3 slope 2.62
   * - ff, bcs
     - -10.69
     - -11.44
     - -8.69
     - -8.81

The row is judged at tt, ss_cold and ff_hot, where it holds at tt and ff_hot by 0.11
and 0.19 dB and misses at ss_cold as before. Everywhere else but ff at 85 C it is under
-9 dBm. At ss, wcs, 85 C and 1.32 V the products at -36 and -32 dBm a tone grow with a
slope of 2.62, outside the 2.7 to 3.3 that an intercept needs, so no intercept is
given there.

The loop's start-up moved too. After the startup bench's 1 us ramp it settles in 358,
418 and 285 ns at tt, ss_cold and ff_hot (core and DAC extracted, signoff sim at
commit b02e769), and at the six crossings of the schematic record (doc/crossings.rst,
commit 56845c7) in 225 to 611 ns. The two crossings of wcs passives with 85 C and
1.08 V read 579 ns at ss and 611 ns at ff, against 546.5 and 467 ns before, and miss
the project's own 500 ns row there, while the specification's 2 us row holds. Their
cause was not traced by a run; the error amplifier's tail was already in triode at
both (design review RV-1), and the reference drop is now larger. From a 10 ns ramp the
loop at ff, wcs, 85 C, 1.08 V takes 915 ns to come within 5 mV (startup bench,
schematic), longer than the reset of 0.8 us that the start-up procedure asks for, but
the function bench at that crossing with the supply ramped in 10 ns and rst_n released
0.81 us after VDD reached 90% trimmed to 0.0011 mV and read 12.415 dB, the figures of
the same bench after its 0.2 us ramp (schematic, signoff sim on
benches/crossings.toml). The common mode is then within a few millivolts of its final
value, which moves the differential offset by far less than a step. The misses stay
in the pending list.

6.5 Sign-off runs that outnumbered the cores
--------------------------------------------
The clean-clone run of commit 8dc14dc ran the four configurations side by side, each
with as many jobs as the machine has cores, so up to 24 simulations shared eight
cores. The pair's three iq_function runs passed their 60 minutes and its three iq_band
runs their 30 minutes without finishing, slamixcal_iq failed on those time-outs, and
the run took 6.2 CPU-hours. make test now runs two lanes with half the cores each, the
pair's configuration in one and the other three in turn in the other, so that no more
simulations run than there are cores. The run of commit 04ec400 then passed in 56.5
minutes, but still took 6.16 CPU-hours, against the 3.5 that a 2-core machine finishes
in CI's 120 minutes. Single runs show that the circuits did not make the single
mixer's benches slower on this machine (README, section 2), so the cost is that of the
machine and of the pair's benches, and it stays in the pending list.
