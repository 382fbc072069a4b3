* band2140: conversion gain, RF 2140 MHz, LO 2095 MHz
* ============================================================================
* band2140.sp: conversion gain at 2140 MHz
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=2140e6 flo=2095e6

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
tran 10p 700n 0 20p
write band.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
.endc
.end
