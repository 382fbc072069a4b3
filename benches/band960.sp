* band960: conversion gain, RF 960 MHz, LO 915 MHz
* ============================================================================
* band960.sp: conversion gain at 960 MHz
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=960e6 flo=915e6

* 20 ps as in the other bands: on the merged extracted netlist a 40 ps step read 0.054 dB
* low at tt, and 20 ps ran in about the same time
.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
tran 10p 700n 0 20p
write band.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
.endc
.end
