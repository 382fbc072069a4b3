* ============================================================================
* sar_path.inc: SAR in d_cosim around the analog path model
* ============================================================================
* The including deck sets off_p, off_n, if_level, dac_step and dac_center of the
* path, which are source values before the divider of r_out and the load, and
* cmp_offset and noise_sigma of the comparator.
.include stimulus.inc
.include model_path.inc

* ----------------------------------------------------------------------------
* Analog path and comparator
* ----------------------------------------------------------------------------
Xpath rf_p rf_n lo_p lo_n d5 d4 d3 d2 d1 d0 cmp_en q if_p if_n cmp_p model_path
+ off_p={off_p} off_n={off_n} if_level={if_level} dac_step={dac_step} dac_center={dac_center}
+ cmp_offset={cmp_offset} noise_sigma={noise_sigma}

* ----------------------------------------------------------------------------
* SAR, its own image in the run folder
* ----------------------------------------------------------------------------
* d_cosim shows the outputs as 0 until the logic drives them, so rst_n is low
* from time zero. Bridges at 10 ps to stand clear of the 1 ns defaults.
abridge_in [%vd(clk 0) %vd(rst_n 0) %vd(q 0)] [clk_d rst_n_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

asar [clk_d rst_n_d cmp_d] [d5_d d4_d d3_d d2_d d1_d d0_d cmp_en_d cal_done_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["slamixcal_cal_cosim.vvp"] delay=10p

abridge_out [d0_d d1_d d2_d d3_d d4_d d5_d cmp_en_d cal_done_d]
+ [%vd(d0 0) %vd(d1 0) %vd(d2 0) %vd(d3 0) %vd(d4 0) %vd(d5 0) %vd(cmp_en 0) %vd(cal_done 0)]
+ sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* ----------------------------------------------------------------------------
* Settings for the check
* ----------------------------------------------------------------------------
* the DAC step at the pins, after the divider of r_out and the load
Vmv_step        mv_step        0 {1e3 * dac_step * r_load / (r_load + r_out)}
Vmv_cmp_offset  mv_cmp_offset  0 {1e3 * cmp_offset}
Vmv_noise       mv_noise       0 {1e3 * noise_sigma}
Vghz_lo         ghz_lo         0 {flo/1e9}
