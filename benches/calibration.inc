* ============================================================================
* calibration.inc: whole IP with the SAR, LO at 960 MHz
* ============================================================================
.param supply_start=1 ramp=0.2u iref_on=50u lo_amp=0.2 clk_on=1 clk_delay=0
.param flo=960e6 frf=960e6 rf_amp=0 rf_start=0
.param release=412.5n

* The common-mode loop comes within 2 mV of its end point about 300 ns after the
* operating point, so the reset is held for 400 ns.

.include ../circuits/slamixcal.spice
.include mixer_bench.inc
.include sar_cosim.inc

* RF quiet, or from rf_start on at rf_amp
Vrfp  rf_src_p 0 sin(0 {rf_amp} {frf} {rf_start})
Vrfn  rf_src_n 0 sin(0 {-rf_amp} {frf} {rf_start})
Rrfp  rf_src_p rf_p 50
Rrfn  rf_src_n rf_n 50

* RF tone, drive and start as levels, for the posts
Vghz_rf  ghz_rf  0 {frf/1e9}
Vmv_rf   mv_rf   0 {rf_amp*1e3}
Vns_rf   ns_rf   0 {rf_start*1e9}

* reset released mid-way through the clock's high phase
Vrst  rst_n 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})

Xsar VDD 0 clk rst_n cmp_q d0 d1 d2 d3 d4 d5 cmp_en cal_done slamixcal_sar
