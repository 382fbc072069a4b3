* ============================================================================
* slamixcal_dac.spice: 6-bit current-steering offset trim DAC
* ============================================================================
.subckt slamixcal_dac VDD VSS out_p out_n vb_dac d0 d1 d2 d3 d4 d5

* The unit sink is w=1u l=10u, mirrored from the bias block's m=16 diode at
* 9 uA. Each group is one device whose m sets its weight, and the kit scales
* its mismatch draw by the group's area. The switches scale with m too, so
* every group sees the same unit drain voltage.

* ----------------------------------------------------------------------------
* Complements
* ----------------------------------------------------------------------------
XMip0 d0b d0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMin0 d0b d0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMip1 d1b d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMin1 d1b d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMip2 d2b d2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMin2 d2b d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMip3 d3b d3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMin3 d3b d3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMip4 d4b d4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMin4 d4b d4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMip5 d5b d5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives the 32-unit pair
XMin5 d5b d5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Binary sink groups
* ----------------------------------------------------------------------------
XMu0 s0 vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1     $ unit sigma about 1.3%, VDSAT 0.19 V
XMu1 s1 vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=2
XMu2 s2 vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=4
XMu3 s3 vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=8
XMu4 s4 vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=16
XMu5 s5 vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=32

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
XMp0 out_p d0  s0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMn0 out_n d0b s0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMp1 out_p d1  s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMn1 out_n d1b s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMp2 out_p d2  s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMn2 out_n d2b s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMp3 out_p d3  s3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XMn3 out_n d3b s3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XMp4 out_p d4  s4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XMn4 out_n d4b s4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XMp5 out_p d5  s5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XMn5 out_n d5b s5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32

* ----------------------------------------------------------------------------
* Half-step offset
* ----------------------------------------------------------------------------
* One unit sits on out_p for good, through the search and after it, so it moves
* the whole transfer by half a step and leaves the residual where it was. The
* SAR keeps a trial bit while out_p is above out_n, so the search ends 0 to 1
* step with if_p above if_n.
XMuh sh vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
XMph out_p VDD sh VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   $ held on, matches the unit drain voltage

.ends slamixcal_dac
