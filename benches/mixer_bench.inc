* ============================================================================
* mixer_bench.inc: supply, reference, LO, clock and IF loads
* ============================================================================

* supply and reference, drawn from VDD, ramped from supply_start if below 1
Vdd   VDD 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
Iref  VDD iref pwl(0 {iref_on*supply_start} {ramp} {iref_on})

* LO, 0.8 V p-p differential open circuit behind 2 x 50 Ohm
Vlop  lo_src_p 0 sin(0 {lo_amp} {flo})
Vlon  lo_src_n 0 sin(0 {-lo_amp} {flo})
Rlop  lo_src_p lo_p 50
Rlon  lo_src_n lo_n 50

* LO frequency as a level, so that the posts read it from the rawfile
Vghz_lo ghz_lo 0 {flo/1e9}

* clock, 20 MHz with 0.2 ns edges behind 50 Ohm
.param fclk=20e6
Vclk  clk_src 0 pulse(0 {vdd*clk_on} {clk_delay} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Rclk  clk_src clk 50
Vghz_clk ghz_clk 0 {fclk/1e9}

* IF load of the next stage
Rifp  if_p 0 1k
Rifn  if_n 0 1k
Cifp  if_p 0 1p
Cifn  if_n 0 1p

Xip VDD 0 rf_p rf_n lo_p lo_n if_p if_n iref clk cmp_en cmp_q d0 d1 d2 d3 d4 d5 slamixcal
