* power: supply power with the comparator down, LO running, RF quiet
* ============================================================================
* power.sp: supply power and bias levels, reset held
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include band.inc
.param frf=960e6 flo=960e6 rf_amp=0 clk_on=1

* 40 ps keeps about 26 steps an LO period at 915 and 960 MHz, as 20 ps does at 1900 MHz
.control
set num_threads=1
save v(vdd) i(vdd) v(if_p) v(if_n) v(xip.xcore.v1p) v(ghz_lo) v(ghz_clk)
+ @n.xip.xifbuf.xmsp.nsg13_lv_nmos[vdss]
tran 10p 700n 0 40p
write power.raw all
.endc
.end
