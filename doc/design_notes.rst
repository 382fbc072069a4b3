======================================
slamixcal design notes
======================================

Each entry is a design failure met while building the first transistor cut, with its
cause and the fix that was made. Figures come from schematic runs at the typical corner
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

2.3 IIP3 at the slow and fast corners (open)
--------------------------------------------
The first whole sign-off run gave -7.36 dBm at tt (IM3 slope 3.20) but -10.46 dBm at
ss_cold (slope 2.93), against a row of -9 dBm. At ss_cold the gain at 1900 MHz is
14.3 dB, 2 dB above tt, because the cold RF pair has more gm and the wcs loads are
larger, while the loop holds the quad at its fixed 0.3 mA. The RF signal current is then
a larger share of the quad's current, and the quad's split distorts sooner. At ff_hot
the IM3 slope between -40 and -36 dBm a tone is 2.67, so the bench withholds its figure.
The gain must vary less across corners, by a gm that tracks the quad current or by
degeneration of the RF pair, and the row stands in the pending list until then.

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

4. Blocks
=========

4.1 Follower gain
-----------------
With 160 um followers and 150 uA sinks, Af was 0.797 at ss_cold, because the body
effect, the output conductance and the 1 kOhm, 1 pF load together took about 20% of
gm. The followers are 320 um with 32 um fingers and the sinks carry 100 uA, which gives
Af of 0.825 to 0.827 at the three corners (ifbuf block bench).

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
