* lobuf: quadrature LO buffer into two mixer cores, LO at 915, 1855 and 2095 MHz
* ============================================================================
* lobuf.sp: quadrature and LO swing at the mixers' LO pins
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param lo_amp=0.2 flo=915e6

.include ../circuits/slamixcal_lobuf.spice
.include ../circuits/slamixcal_core.spice
.include ../circuits/slamixcal_bias.spice

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
* The buffer has a supply of its own so that its power is read apart from the
* mixers. The bench's reference and the two references that the buffer sources
* into the mixers are drawn from it and counted.
Vdd    VDD  0 {vdd}
Vbuf   VDDB 0 {vdd}
Iref   VDDB iref 50u

* ---------------------------------------------------------------------------
* LO, 0.8 V p-p differential open circuit behind 2 x 50 Ohm, about 0 V
* ---------------------------------------------------------------------------
Vlop   lo_src_p 0 sin(0 {lo_amp} {flo})
Vlon   lo_src_n 0 sin(0 {-lo_amp} {flo})
Rlop   lo_src_p lo_p 50
Rlon   lo_src_n lo_n 50
Vghz_lo ghz_lo 0 {flo/1e9}

* ---------------------------------------------------------------------------
* Buffer and its loads
* ---------------------------------------------------------------------------
Xlobuf VDDB 0 iref lo_p lo_n loi_p loi_n loq_p loq_n iref_i iref_q slamixcal_lobuf

* wire loads of the analog top
Cwloip loi_p  0 20f
Cwloin loi_n  0 20f
Cwloqp loq_p  0 20f
Cwloqn loq_n  0 20f
Cwrefi iref_i 0 40f
Cwrefq iref_q 0 40f

* Two cores biased as in the mixer, RF quiet behind the shared 100 Ohm source. The
* DAC, followers and comparator load only the IF side and are left out.
Rrfp   rf_p 0 50
Rrfn   rf_n 0 50
Xci    VDD 0 rf_p rf_n loi_p loi_n vbrf_i vblo_i vblo_i outi_p outi_n outi_cm slamixcal_core
Xbi    VDD 0 iref_i outi_cm vbrf_i vblo_i vbfol_i vbdac_i slamixcal_bias
Xcq    VDD 0 rf_p rf_n loq_p loq_n vbrf_q vblo_q vblo_q outq_p outq_n outq_cm slamixcal_core
Xbq    VDD 0 iref_q outq_cm vbrf_q vblo_q vbfol_q vbdac_q slamixcal_bias

* ---------------------------------------------------------------------------
* Three LO frequencies, one rawfile each
* ---------------------------------------------------------------------------
* 4 ps at 1855 and 2095 MHz moves the quadrature error by under 0.001 degree from a
* 1 ps run, and 8 ps keeps the same steps a period at 915 MHz.
.control
set num_threads=1
save v(vddb) i(vbuf) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ghz_lo)

alterparam flo=915e6
reset
tran 1p 30n 0 8p
write lobuf_915.raw v(vddb) i(vbuf) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ghz_lo)

alterparam flo=1855e6
reset
tran 1p 30n 0 4p
write lobuf_1855.raw v(vddb) i(vbuf) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ghz_lo)

alterparam flo=2095e6
reset
tran 1p 30n 0 4p
write lobuf_2095.raw v(vddb) i(vbuf) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(ghz_lo)
.endc
.end
