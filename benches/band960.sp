* band960: conversion gain, RF 960 MHz, LO 915 MHz
* ============================================================================
* band960.sp: conversion gain at 960 MHz
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=960e6 flo=915e6

* 40 ps keeps about 26 steps an LO period at 915 and 960 MHz, as 20 ps does at 1900 MHz
.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
tran 10p 700n 0 40p
write band.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
.endc
.end
