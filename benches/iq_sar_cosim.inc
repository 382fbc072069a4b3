* =============================================================================
* iq_sar_cosim.inc: I and Q calibration SARs in d_cosim with Icarus
* =============================================================================

* d_cosim shows the logic's outputs as 0 until the logic first drives them,
* which hides an unreset state. Hold rst_n low from time zero, which resets
* both SARs at once with or without a running clk.

* The Icarus image runs once per ngspice process. A second tran after reset
* or alterparam leaves the outputs at 0 with no more than a warning, so run
* exactly one transient in a deck that includes this, and keep this one
* d_cosim instance for both paths.

.subckt slamixcal_iq_sar VDD VSS clk rst_n cmp_i cmp_q
+ di0 di1 di2 di3 di4 di5 dq0 dq1 dq2 dq3 dq4 dq5 cmp_en_i cmp_en_q cal_done

* inputs
abridge_in [%vd(clk VSS) %vd(rst_n VSS) %vd(cmp_i VSS) %vd(cmp_q VSS)]
+ [clk_d rst_n_d cmp_i_d cmp_q_d] iq_sar_in
.model iq_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
aiqsar [clk_d rst_n_d cmp_i_d cmp_q_d]
+ [di5_d di4_d di3_d di2_d di1_d di0_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d cmp_en_i_d cmp_en_q_d cal_done_d]
+ iq_sar_logic
.model iq_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/slamixcal_iq_cal_cosim.vvp"] delay=10p

* outputs
abridge_out [di0_d di1_d di2_d di3_d di4_d di5_d dq0_d dq1_d dq2_d dq3_d dq4_d dq5_d
+ cmp_en_i_d cmp_en_q_d cal_done_d]
+ [%vd(di0 VSS) %vd(di1 VSS) %vd(di2 VSS) %vd(di3 VSS) %vd(di4 VSS) %vd(di5 VSS)
+ %vd(dq0 VSS) %vd(dq1 VSS) %vd(dq2 VSS) %vd(dq3 VSS) %vd(dq4 VSS) %vd(dq5 VSS)
+ %vd(cmp_en_i VSS) %vd(cmp_en_q VSS) %vd(cal_done VSS)]
+ iq_sar_out
.model iq_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

.ends slamixcal_iq_sar
