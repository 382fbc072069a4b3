* ============================================================================
* slamixcal.spice: analog top of the self-trimming mixer
* ============================================================================
.include slamixcal_core.spice
.include slamixcal_bias.spice
.include slamixcal_ifbuf.spice
.include slamixcal_dac.spice
.include slamixcal_comp.spice

.subckt slamixcal VDD VSS rf_p rf_n lo_p lo_n if_p if_n iref clk cmp_en cmp_q
+ d0 d1 d2 d3 d4 d5

Xcore  VDD VSS rf_p rf_n lo_p lo_n vb_rf vb_lo vb_lo out_p out_n out_cm slamixcal_core
Xbias  VDD VSS iref out_cm vb_rf vb_lo vb_fol vb_dac slamixcal_bias
Xdac   VDD VSS out_p out_n vb_dac d0 d1 d2 d3 d4 d5 slamixcal_dac
Xifbuf VDD VSS out_p out_n if_p if_n vb_fol slamixcal_ifbuf
Xcomp  VDD VSS if_p if_n clk cmp_en cmp_q slamixcal_comp

* ---------------------------------------------------------------------------
* Estimated wire loads of the nets that no drawn block holds yet
* ---------------------------------------------------------------------------
Cwire_vb_fol vb_fol VSS 10f
Cwire_if_p   if_p   VSS 20f       $ follower to comparator, 100 um
Cwire_if_n   if_n   VSS 20f

.ends slamixcal
