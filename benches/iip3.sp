* iip3: two-tone intercept at 1900 MHz
* ============================================================================
* iip3.sp: tones at 1900 and 1905 MHz, -40 and -36 dBm each
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=1900e6 frf2=1905e6 flo=1855e6 rf_amp2=4.472m

* A product at -40 dBm a tone is about 14 uV. At reltol 1e-4 the simulator's own
* floor at 40 and 55 MHz was 2 to 3 uV, at 1e-5 under 1 uV.
.option reltol=1e-5

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm)

* -40 dBm a tone
tran 10p 700n 0 20p
write iip3_low.raw v(if_p) v(if_n) v(xip.out_cm)

* -36 dBm a tone
alterparam rf_amp=7.088m
alterparam rf_amp2=7.088m
reset
tran 10p 700n 0 20p
write iip3_high.raw v(if_p) v(if_n) v(xip.out_cm)

* one tone at -40 dBm, for the simulator's floor at the product frequencies
alterparam rf_amp=4.472m
alterparam rf_amp2=0
reset
tran 10p 700n 0 20p
write iip3_floor.raw v(if_p) v(if_n) v(xip.out_cm)
.endc
.end
