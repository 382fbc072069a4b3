* function: whole IP from power-up, calibration, then 960 MHz to 45 MHz
* ============================================================================
* function.sp: power-up, reset release, calibration and conversion
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include calibration.inc

* VDD ramps in 0.2 us with the LO running, and rst_n is released 0.8 us after
* VDD reaches 90%, the shortest reset that the datasheet allows
.param supply_start=0 ramp=0.2u release=1012.5n
.param flo=915e6 frf=960e6 rf_amp=4.472m rf_start=1700n

* 20 ps although the LO is at 915 MHz: at 40 ps the gain read 0.04 dB lower and the
* run took only 6% less time
.control
set num_threads=1
* ngspice drops trtol to 1 for the whole circuit when an XSPICE device is present.
* xtrtol keeps the default of 7, the time-step control of the band benches.
set xtrtol=7
save v(vdd) v(if_p) v(if_n) v(xip.out_cm) v(rst_n) v(cal_done) v(ghz_rf) v(ghz_lo) v(mv_rf) v(ns_rf)
tran 10p 1950n 0 20p
write function.raw v(vdd) v(if_p) v(if_n) v(xip.out_cm) v(rst_n) v(cal_done) v(ghz_rf) v(ghz_lo) v(mv_rf) v(ns_rf)
.endc
.end
