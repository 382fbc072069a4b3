* startup: common-mode loop from a supply ramp
* ============================================================================
* startup.sp: supply ramp from 0 V, LO and RF quiet
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param ramp=1u

.include ../circuits/slamixcal.spice

* supply and reference ramp together
Vdd   VDD 0 pwl(0 0 {ramp} {vdd})
Iref  VDD iref pwl(0 0 {ramp} 50u)

* quiet RF, LO and clock
Rrfp  rf_p 0 50
Rrfn  rf_n 0 50
Rlop  lo_p 0 50
Rlon  lo_n 0 50
Rclk  clk 0 50

Rifp  if_p 0 1k
Rifn  if_n 0 1k
Cifp  if_p 0 1p
Cifn  if_n 0 1p

* SAR in reset: code 100000, comparator down
Vd5   d5 VDD 0
Vd4   d4 0 0
Vd3   d3 0 0
Vd2   d2 0 0
Vd1   d1 0 0
Vd0   d0 0 0
Vcen  cmp_en 0 0
Cq    cmp_q 0 5f

Xip VDD 0 rf_p rf_n lo_p lo_n if_p if_n iref clk cmp_en cmp_q d0 d1 d2 d3 d4 d5 slamixcal

.control
set num_threads=1
save v(VDD) v(xip.out_p) v(xip.out_n) v(xip.xbias.ref)
tran 1n 4u 0 2n uic
write startup.raw v(VDD) v(xip.out_p) v(xip.out_n) v(xip.xbias.ref)
.endc
.end
