* ============================================================================
* slamixcal_iq.spice: I/Q pair on one RF input and one LO buffer
* ============================================================================
.include slamixcal.spice
.include slamixcal_lobuf.spice

.subckt slamixcal_iq VDD VSS rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref clk
+ cmp_en_i cmp_q_i di0 di1 di2 di3 di4 di5
+ cmp_en_q cmp_q_q dq0 dq1 dq2 dq3 dq4 dq5

Xlobuf VDD VSS iref lo_p lo_n loi_p loi_n loq_p loq_n iref_i iref_q slamixcal_lobuf

Xi VDD VSS rf_p rf_n loi_p loi_n ifi_p ifi_n iref_i clk cmp_en_i cmp_q_i
+ di0 di1 di2 di3 di4 di5 slamixcal
Xq VDD VSS rf_p rf_n loq_p loq_n ifq_p ifq_n iref_q clk cmp_en_q cmp_q_q
+ dq0 dq1 dq2 dq3 dq4 dq5 slamixcal

* ---------------------------------------------------------------------------
* Estimated wire loads of the routes between the blocks, 0.2 fF/um
* ---------------------------------------------------------------------------
Cwire_rf_p  rf_p  VSS 60f      $ RF pins to both RF pairs, 2 x 150 um
Cwire_rf_n  rf_n  VSS 60f
Cwire_loi_p loi_p VSS 20f      $ LO buffer to each mixer, 100 um, both drawn alike
Cwire_loi_n loi_n VSS 20f
Cwire_loq_p loq_p VSS 20f
Cwire_loq_n loq_n VSS 20f
Cwire_irefi iref_i VSS 40f     $ reference to each bias block, 200 um
Cwire_irefq iref_q VSS 40f

.ends slamixcal_iq
