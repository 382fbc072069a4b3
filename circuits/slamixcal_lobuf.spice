* ============================================================================
* slamixcal_lobuf.spice: quadrature LO buffer of the I/Q pair
* ============================================================================

* ---------------------------------------------------------------------------
* CML stage
* ---------------------------------------------------------------------------
* Tail units are 8u/1u at 25 uA, mirrored from the buffer's reference. Their
* output conductance moves the tails by about +10% at ff_hot and -9% at ss_cold,
* which sets the power margin at ff_hot.
.subckt slamixcal_lobuf_cml VDD VSS in_p in_n out_p out_n vbn wpair=16u fingers=4 lload=6.2u wload=1u units=10
XMa  out_n in_p tail VSS sg13_lv_nmos w={wpair} l=0.13u ng={fingers}
XMb  out_p in_n tail VSS sg13_lv_nmos w={wpair} l=0.13u ng={fingers}
XRa  VDD   out_n VSS rppd w={wload} l={lload} b=0
XRb  VDD   out_p VSS rppd w={wload} l={lload} b=0
XMt  tail  vbn   VSS VSS sg13_lv_nmos w=8u l=1u ng=1 m={units}
.ends slamixcal_lobuf_cml

.subckt slamixcal_lobuf VDD VSS iref lo_p lo_n loi_p loi_n loq_p loq_n iref_i iref_q

* ---------------------------------------------------------------------------
* Reference and bias
* ---------------------------------------------------------------------------
XMref  iref   iref  VSS VSS sg13_lv_nmos w=8u l=1u ng=1 m=2    $ 50 uA from the pin, 25 uA a unit
XCref  iref   VSS   cap_cmim w=26u l=26u                        $ 1 pF, keeps LO kickback off the tails

* CML input level
XRrep  VDD    vbias VSS rppd w=0.5u l=15.1u b=0                 $ 7.9 kOhm, 0.2 V drop as in the stage loads
XMrep  vbias  iref  VSS VSS sg13_lv_nmos w=8u l=1u ng=1 m=1    $ 25 uA
XCrep  vbias  VSS   cap_cmim w=36.5u l=36.5u                    $ 2 pF, AC ground of the idle filter inputs

* mixer references, 50 uA each
XMnp   pref   iref  VSS VSS sg13_lv_nmos w=8u l=1u ng=1 m=1    $ 25 uA into the PMOS diode
XMpd   pref   pref  VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=2
XMpi   iref_i pref  VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=4
XMpq   iref_q pref  VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=4

* ---------------------------------------------------------------------------
* Input coupling
* ---------------------------------------------------------------------------
* The bench's LO sits at 0 V, and the filter is a DC path to the first stage.
XCinp  lo_p   ph0   cap_cmim w=44.7u l=44.7u                    $ 3 pF, 58 Ohm at 915 MHz
XCinn  lo_n   ph2   cap_cmim w=44.7u l=44.7u
XRinp  ph0    vbias VSS rppd w=0.5u l=19u b=0                   $ 10 kOhm
XRinn  ph2    vbias VSS rppd w=0.5u l=19u b=0

* ---------------------------------------------------------------------------
* Polyphase filter
* ---------------------------------------------------------------------------
* Driven on ph0 and ph2, with ph1 and ph3 at vbias. Output k takes R from input
* k and C from input k-1, so pb0-pb2 (I) leads pb1-pb3 (Q) by 90 degrees.

* first section, pole near 1.85 GHz
XRa0   ph0    pa0   VSS rppd w=4u l=5.9u b=0                    $ 384 Ohm
XRa1   vbias  pa1   VSS rppd w=4u l=5.9u b=0
XRa2   ph2    pa2   VSS rppd w=4u l=5.9u b=0
XRa3   vbias  pa3   VSS rppd w=4u l=5.9u b=0
XCa0   ph0    pa1   cap_cmim w=11.97u l=11.97u                  $ 0.22 pF
XCa1   vbias  pa2   cap_cmim w=11.97u l=11.97u
XCa2   ph2    pa3   cap_cmim w=11.97u l=11.97u
XCa3   vbias  pa0   cap_cmim w=11.97u l=11.97u

* second section, pole near 1.05 GHz
XRb0   pa0    pb0   VSS rppd w=2u l=5.9u b=0                    $ 767 Ohm
XRb1   pa1    pb1   VSS rppd w=2u l=5.9u b=0
XRb2   pa2    pb2   VSS rppd w=2u l=5.9u b=0
XRb3   pa3    pb3   VSS rppd w=2u l=5.9u b=0
XCb0   pa0    pb1   cap_cmim w=11.2u l=11.2u                    $ 0.19 pF
XCb1   pa1    pb2   cap_cmim w=11.2u l=11.2u
XCb2   pa2    pb3   cap_cmim w=11.2u l=11.2u
XCb3   pa3    pb0   cap_cmim w=11.2u l=11.2u

* ---------------------------------------------------------------------------
* Limiting chains, 1.2 mA a path
* ---------------------------------------------------------------------------
* first stages: 175 uA into 2.86 kOhm, wide pairs at a gm/ID near 13 for gain
Xi1 VDD VSS pb0  pb2  i1_p  i1_n  iref slamixcal_lobuf_cml wpair=16u fingers=4 lload=11u wload=1u units=7
Xq1 VDD VSS pb1  pb3  q1_p  q1_n  iref slamixcal_lobuf_cml wpair=16u fingers=4 lload=11u wload=1u units=7

* second stages: 250 uA into 1.61 kOhm
Xi2 VDD VSS i1_p i1_n i2_p  i2_n  iref slamixcal_lobuf_cml wpair=16u fingers=4 lload=6.2u wload=1u units=10
Xq2 VDD VSS q1_p q1_n q2_p  q2_n  iref slamixcal_lobuf_cml wpair=16u fingers=4 lload=6.2u wload=1u units=10

* Output stages: 775 uA into 540 Ohm is 0.84 V p-p fully switched. Each mixer's LO
* pin is about 93 fF behind its own 2 pF, so the pole sits near 2.4 GHz and the
* swing at 2095 MHz is 0.74 V at ff_hot.
Xi3 VDD VSS i2_p i2_n loi_p loi_n iref slamixcal_lobuf_cml wpair=24u fingers=6 lload=4.15u wload=2u units=31
Xq3 VDD VSS q2_p q2_n loq_p loq_n iref slamixcal_lobuf_cml wpair=24u fingers=6 lload=4.15u wload=2u units=31

.ends slamixcal_lobuf
