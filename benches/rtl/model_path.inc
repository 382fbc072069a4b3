* ============================================================================
* model_path.inc: analog path model with its comparator
* ============================================================================
* off_p, off_n, if_level, dac_step and dac_center are source values before the
* divider of r_out and the load.

.subckt model_path rf_p rf_n lo_p lo_n d5 d4 d3 d2 d1 d0 cmp_en q if_p if_n cmp_p
+ off_p=0 off_n=0 if_level=0.45 dac_step=0.9m dac_center=31.5 cmp_offset=0 noise_sigma=0.26m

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

.ends model_path
