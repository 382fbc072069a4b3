* band1900: conversion gain, RF 1900 MHz, LO 1855 MHz
* ============================================================================
* band1900.sp: conversion gain at 1900 MHz
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=1900e6 flo=1855e6

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
tran 10p 700n 0 20p
write band.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
.endc
.end
