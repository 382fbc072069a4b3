* ============================================================================
* stimulus.inc: supply, LO, clock and reset of the logic benches
* ============================================================================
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
