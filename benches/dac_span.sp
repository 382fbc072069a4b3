* dac_span: IF offset at codes 32, 0 and 63 with the DAC extracted
* ============================================================================
* dac_span.sp: trim span of the DAC at the IF pins, RF quiet
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param supply_start=1 ramp=0.2u iref_on=50u lo_amp=0.2 clk_on=0 clk_delay=0
.param flo=960e6

.include ../circuits/slamixcal.spice
.include mixer_bench.inc

* Code steps: mid-code until code_zero, code 0 until code_full, then 63
.param code_zero=600n code_full=725n edge=0.2n

* The post takes its window length from this vector, so the LO frequency is
* stated here only.
.csparam lo_hz={flo}

* RF quiet behind 2 x 50 Ohm
Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

* Code from logic levels behind 50 Ohm, comparator down
Vd5   d5_src 0 pwl(0 {vdd} {code_zero} {vdd} {code_zero+edge} 0 {code_full} 0 {code_full+edge} {vdd})
Vd4   d4_src 0 pwl(0 0 {code_full} 0 {code_full+edge} {vdd})
Vd3   d3_src 0 pwl(0 0 {code_full} 0 {code_full+edge} {vdd})
Vd2   d2_src 0 pwl(0 0 {code_full} 0 {code_full+edge} {vdd})
Vd1   d1_src 0 pwl(0 0 {code_full} 0 {code_full+edge} {vdd})
Vd0   d0_src 0 pwl(0 0 {code_full} 0 {code_full+edge} {vdd})
Rd5   d5_src d5 50
Rd4   d4_src d4 50
Rd3   d3_src d3 50
Rd2   d2_src d2 50
Rd1   d1_src d1 50
Rd0   d0_src d0 50
Vcen  cmp_en 0 0
Cq    cmp_q 0 5f

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(d0) v(d5)
tran 10p 850n 0 20p
write dac_span.raw v(if_p) v(if_n) v(xip.out_cm) v(d0) v(d5) const.lo_hz
.endc
.end
