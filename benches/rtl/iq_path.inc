* ============================================================================
* iq_path.inc: I/Q SARs in d_cosim around two path models
* ============================================================================
* The including deck sets off_p and off_n of each path (suffix _i or _q), which
* are source values before the divider of r_out and the load, cmp_offset of each
* comparator, and if_level, dac_step, dac_center and noise_sigma of both.
.include stimulus.inc
.include model_path.inc

* ----------------------------------------------------------------------------
* Analog paths and comparators
* ----------------------------------------------------------------------------
Xpath_i rf_p rf_n lo_p lo_n di5 di4 di3 di2 di1 di0 cmp_en_i q_i ifi_p ifi_n cmpi_p model_path
+ off_p={off_p_i} off_n={off_n_i} if_level={if_level} dac_step={dac_step} dac_center={dac_center}
+ cmp_offset={cmp_offset_i} noise_sigma={noise_sigma}

Xpath_q rf_p rf_n lo_p lo_n dq5 dq4 dq3 dq2 dq1 dq0 cmp_en_q q_q ifq_p ifq_n cmpq_p model_path
+ off_p={off_p_q} off_n={off_n_q} if_level={if_level} dac_step={dac_step} dac_center={dac_center}
+ cmp_offset={cmp_offset_q} noise_sigma={noise_sigma}

* ----------------------------------------------------------------------------
* Both SARs in one d_cosim instance, their image in the run folder
* ----------------------------------------------------------------------------
* d_cosim shows the outputs as 0 until the logic drives them, so rst_n is low
* from time zero. A second d_cosim instance in the deck would start a second
* Icarus image, which the shim does not support.
abridge_in [%vd(clk 0) %vd(rst_n 0) %vd(q_i 0) %vd(q_q 0)] [clk_d rst_n_d cmp_i_d cmp_q_d] iq_sar_in
.model iq_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

aiqsar [clk_d rst_n_d cmp_i_d cmp_q_d]
+ [di5_d di4_d di3_d di2_d di1_d di0_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d cmp_en_i_d cmp_en_q_d cal_done_d]
+ iq_sar_logic
.model iq_sar_logic d_cosim simulation="ivlng" sim_args=["slamixcal_iq_cal_cosim.vvp"] delay=10p

abridge_out [di0_d di1_d di2_d di3_d di4_d di5_d dq0_d dq1_d dq2_d dq3_d dq4_d dq5_d
+ cmp_en_i_d cmp_en_q_d cal_done_d]
+ [%vd(di0 0) %vd(di1 0) %vd(di2 0) %vd(di3 0) %vd(di4 0) %vd(di5 0)
+ %vd(dq0 0) %vd(dq1 0) %vd(dq2 0) %vd(dq3 0) %vd(dq4 0) %vd(dq5 0)
+ %vd(cmp_en_i 0) %vd(cmp_en_q 0) %vd(cal_done 0)]
+ iq_sar_out
.model iq_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* ----------------------------------------------------------------------------
* Settings for the check
* ----------------------------------------------------------------------------
* the DAC step at the pins, after the divider of r_out and the load
Vmv_step          mv_step          0 {1e3 * dac_step * r_load / (r_load + r_out)}
Vmv_cmp_offset_i  mv_cmp_offset_i  0 {1e3 * cmp_offset_i}
Vmv_cmp_offset_q  mv_cmp_offset_q  0 {1e3 * cmp_offset_q}
Vmv_noise         mv_noise         0 {1e3 * noise_sigma}
Vghz_lo           ghz_lo           0 {flo/1e9}
