* ============================================================================
* slamixcal_ifbuf.spice: NMOS source followers to the IF pins
* ============================================================================
.subckt slamixcal_ifbuf VDD VSS in_p in_n out_p out_n vb_fol

* followers
XMfp VDD in_p out_p VSS sg13_lv_nmos w=320u l=0.13u ng=10   $ gm/ID 22 to 27, Af 0.82 at 45 MHz
XMfn VDD in_n out_n VSS sg13_lv_nmos w=320u l=0.13u ng=10   $ 32 um fingers sit 20 mV higher than 10 um

* Sinks mirror the bias block's diode, one device of w=32u l=1u ng=4 m=1 at
* 50 uA, so each sink carries 100 uA.
XMsp out_p vb_fol VSS VSS sg13_lv_nmos w=32u l=1u ng=4 m=2  $ VDSAT 0.12 V at ss_cold
XMsn out_n vb_fol VSS VSS sg13_lv_nmos w=32u l=1u ng=4 m=2

.ends slamixcal_ifbuf
