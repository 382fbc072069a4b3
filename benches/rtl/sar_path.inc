* ============================================================================
* sar_path.inc: SAR in d_cosim around the analog path model
* ============================================================================
* The including deck sets off_p, off_n, if_level, dac_step and dac_center of the
* path, which are source values before the divider of r_out and the load, and
* cmp_offset and noise_sigma of the comparator.
.param vdd=1.2 flo=960e6 lo_amp=0.2 release=112.5n
.param r_out=50 r_load=1k

* ----------------------------------------------------------------------------
* Supply, LO, clock and reset
* ----------------------------------------------------------------------------
Vdd   VDD 0 {vdd}

Vlop  lo_src_p 0 sin(0 {lo_amp} {flo})
Vlon  lo_src_n 0 sin(0 {-lo_amp} {flo})
Rlop  lo_src_p lo_p 50
Rlon  lo_src_n lo_n 50

* RF quiet
Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Vclk  clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Rclk  clk_src clk 50

* reset released mid-way through the clock's high phase, as in the cal bench
Vrst  rst_n 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})

* ----------------------------------------------------------------------------
* Analog path and IF load
* ----------------------------------------------------------------------------
.model path slamixcal_path gain=4 if_level={if_level} off_p={off_p} off_n={off_n}
+ r_out={r_out} dac_step={dac_step} dac_center={dac_center} vdd={vdd}
Npath rf_p rf_n lo_p lo_n d5 d4 d3 d2 d1 d0 if_p if_n path

Rifp  if_p 0 {r_load}
Rifn  if_n 0 {r_load}
Cifp  if_p 0 1p
Cifn  if_n 0 1p

* ----------------------------------------------------------------------------
* Comparator with its input-referred noise
* ----------------------------------------------------------------------------
* Comparator noise sigma 0.26 mV. A .noise run of the comparator schematic at tt
* (benches/blocks/comp_noise.sp), evaluating at its balanced point with 300 Ohm
* sources, gives 0.18 mV rms between the input pair's gates over 1 kHz to 20 GHz,
* the sampled noise of the input low-pass. The latch's own noise cannot be read
* from a static .noise, because that balanced point is metastable, so it is taken
* as equal, which gives 0.18 mV times sqrt(2).

* A new value is drawn at every falling clock edge and settles through the
* comparator's low-pass before the rising edge on which the logic registers q.
Vnoise cmp_p if_p dc 0 trrandom(2 50n 25n {noise_sigma} 0)

.model comparator slamixcal_cmp offset={cmp_offset} vdd={vdd}
Ncmp  cmp_p if_n cmp_en q comparator
Rq    q 0 1meg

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
