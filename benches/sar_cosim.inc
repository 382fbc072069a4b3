* =============================================================================
* sar_cosim.inc: calibration SAR in d_cosim with Icarus
* =============================================================================

* d_cosim shows the logic's outputs as 0 until the logic first drives them,
* which hides an unreset state. Hold rst_n low from time zero, which resets
* the logic at once with or without a running clk.

* The Icarus image runs once per ngspice process. A second tran after reset
* or alterparam leaves the outputs at 0 with no more than a warning, so run
* exactly one transient in a deck that includes this.

.subckt slamixcal_sar VDD VSS clk rst_n cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done

* inputs
abridge_in [%vd(clk VSS) %vd(rst_n VSS) %vd(cmp VSS)] [clk_d rst_n_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
asar [clk_d rst_n_d cmp_d] [d5_d d4_d d3_d d2_d d1_d d0_d cmp_en_d cal_done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/slamixcal_cal_cosim.vvp"] delay=10p

* outputs
abridge_out [d0_d d1_d d2_d d3_d d4_d d5_d cmp_en_d cal_done_d]
+ [%vd(d0 VSS) %vd(d1 VSS) %vd(d2 VSS) %vd(d3 VSS) %vd(d4 VSS) %vd(d5 VSS) %vd(cmp_en VSS) %vd(cal_done VSS)]
+ sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

.ends slamixcal_sar
