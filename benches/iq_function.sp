* iq_function: whole I/Q pair from power-up, both calibrations, then 2140 MHz to 45 MHz
* ============================================================================
* iq_function.sp: power-up, reset release, two calibrations and conversion
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include iq_bench.inc

* VDD ramps in 0.2 us with the LO running, and rst_n is released 0.8 us after VDD
* reaches 90%, the shortest reset that the datasheet allows

.control
set num_threads=1
* ngspice drops trtol to 1 for the whole circuit when an XSPICE device is present.
* xtrtol keeps the default of 7, the time-step control of the band benches.
set xtrtol=7
save v(vdd) i(vdd) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(xiq.xi.out_cm) v(xiq.xq.out_cm) v(rst_n) v(cal_done) v(ghz_rf) v(ghz_lo) v(mv_rf) v(ns_rf)
tran 10p 1950n 0 20p
write iq_function.raw v(vdd) i(vdd) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(xiq.xi.out_cm) v(xiq.xq.out_cm) v(rst_n) v(cal_done) v(ghz_rf) v(ghz_lo) v(mv_rf) v(ns_rf)
.endc
.end
