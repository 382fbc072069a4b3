* cal: offset before and after calibration, LO at 960 MHz
* ============================================================================
* cal.sp: SAR calibration of the IF offset, RF quiet
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include calibration.inc

* 40 ps keeps about 26 steps an LO period at 915 and 960 MHz, as 20 ps does at 1900 MHz
.control
set num_threads=1
* ngspice drops trtol to 1 for the whole circuit when an XSPICE device is present.
* xtrtol keeps the default of 7, the time-step control of the band benches.
set xtrtol=7
save v(if_p) v(if_n) v(xip.out_cm) v(rst_n) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ghz_lo)
tran 10p 1100n 0 40p
write cal.raw v(if_p) v(if_n) v(xip.out_cm) v(rst_n) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ghz_lo)
.endc
.end
