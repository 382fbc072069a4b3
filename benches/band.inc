* ============================================================================
* band.inc: conversion with the code at mid-scale
* ============================================================================
.param supply_start=1 ramp=0.2u iref_on=50u lo_amp=0.2 clk_on=0 clk_delay=0
.param rf_amp=4.472m frf2=1e9 rf_amp2=0

.include ../circuits/slamixcal.spice
.include mixer_bench.inc

* RF at -40 dBm available, 100 Ohm differential, a second tone if asked
Vrfp  rf_src_p rf_two_p sin(0 {rf_amp} {frf})
Vrfn  rf_src_n rf_two_n sin(0 {-rf_amp} {frf})
Vrf2p rf_two_p 0 sin(0 {rf_amp2} {frf2})
Vrf2n rf_two_n 0 sin(0 {-rf_amp2} {frf2})
Rrfp  rf_src_p rf_p 50
Rrfn  rf_src_n rf_n 50

* RF tones and drive as levels, for the posts
Vghz_rf  ghz_rf  0 {frf/1e9}
Vghz_rf2 ghz_rf2 0 {frf2/1e9}
Vmv_rf   mv_rf   0 {rf_amp*1e3}
Vmv_rf2  mv_rf2  0 {rf_amp2*1e3}

* SAR held in reset: code 100000, comparator down
Vd5   d5 0 {vdd}
Vd4   d4 0 0
Vd3   d3 0 0
Vd2   d2 0 0
Vd1   d1 0 0
Vd0   d0 0 0
Vcen  cmp_en 0 0
Cq    cmp_q 0 5f
