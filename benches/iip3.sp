* iip3: two-tone intercept at 1900 MHz
* ============================================================================
* iip3.sp: tones at 1900 and 1905 MHz, -36 and -32 dBm each
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=1900e6 frf2=1905e6 flo=1855e6 rf_amp2=4.472m

* A product at -40 dBm a tone is about 14 uV. At reltol 1e-4 the simulator's own
* floor at 40 and 55 MHz was 2 to 3 uV, at 1e-5 under 1 uV. With two tones a 20 ps
* step added a few uV at the product frequencies, which at -40 dBm bent the IM3 slope
* at ff_hot, so the levels are -36 and -32 dBm. With the 640 um followers the 20 ps
* step added up to 20 uV at tt (the fifth-order products at 35 and 60 MHz rose to 17
* and 19 uV from under 1 uV), so the step is held to 10 ps, which ran no slower.
.option reltol=1e-5

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_rf2) v(ghz_lo) v(mv_rf) v(mv_rf2)

* -36 dBm a tone
alterparam rf_amp=7.088m
alterparam rf_amp2=7.088m
reset
tran 5p 700n 0 10p
write iip3_36.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_rf2) v(ghz_lo) v(mv_rf) v(mv_rf2)

* -32 dBm a tone
alterparam rf_amp=11.233m
alterparam rf_amp2=11.233m
reset
tran 5p 700n 0 10p
write iip3_32.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_rf2) v(ghz_lo) v(mv_rf) v(mv_rf2)

* one tone at -36 dBm, for the simulator's floor at the product frequencies
alterparam rf_amp=7.088m
alterparam rf_amp2=0
reset
tran 5p 700n 0 10p
write iip3_floor.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_rf2) v(ghz_lo) v(mv_rf) v(mv_rf2)
.endc
.end
