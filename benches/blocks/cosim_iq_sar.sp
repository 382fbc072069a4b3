slamixcal_iq_sar co-simulation smoke test
* ============================================================================
* cosim_iq_sar.sp: I/Q SARs in d_cosim against two model comparators
* ============================================================================
.param vdd=1.2
.include ../iq_sar_cosim.inc

* ----------------------------------------------------------------------------
* Offsets and DAC step
* ----------------------------------------------------------------------------

* I above mid-code and Q below it
.param offset_i = 44.3
.param offset_q = 17.6
.param step     = 0.9m
.csparam offset_i = {offset_i}
.csparam offset_q = {offset_q}
.csparam supply   = {vdd}

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
Vdd    VDD    0      {vdd}
Vss    VSS    0      0
Vclk   clk    0      PULSE(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
Vrst   rst_n  0      PWL(0 0 103n 0 103.2n {vdd})

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xsar   VDD VSS clk rst_n cmp_i cmp_q di0 di1 di2 di3 di4 di5
+      dq0 dq1 dq2 dq3 dq4 dq5 cmp_en_i cmp_en_q cal_done slamixcal_iq_sar

* ----------------------------------------------------------------------------
* Analog path models
* ----------------------------------------------------------------------------

* filtered if_p - if_n of each path, bit k set pulling if_p down by 2^k steps
Bdiffi diff_i 0      V = {step} * ({offset_i} - (v(di0) + 2*v(di1) + 4*v(di2)
+                        + 8*v(di3) + 16*v(di4) + 32*v(di5)) / {vdd})
Bdiffq diff_q 0      V = {step} * ({offset_q} - (v(dq0) + 2*v(dq1) + 4*v(dq2)
+                        + 8*v(dq3) + 16*v(dq4) + 32*v(dq5)) / {vdd})

* comparators decide on the falling clk edge and hold q until the next one
aclk   [%vd(clk VSS)] [clk_d] clk_in
.model clk_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclkb  clk_d clkb_d clk_inv
.model clk_inv d_inverter rise_delay=10p fall_delay=10p
.model sign adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
+ rise_delay=10p fall_delay=10p ic=0
.model q_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

aabovei [%vd(diff_i 0)] [above_i_d] sign
alatchi above_i_d clkb_d NULL NULL q_i_d NULL latch
aqi     [q_i_d] [cmp_i] q_out

aaboveq [%vd(diff_q 0)] [above_q_d] sign
alatchq above_q_d clkb_d NULL NULL q_q_d NULL latch
aqq     [q_q_d] [cmp_q] q_out

* ----------------------------------------------------------------------------
* Simulation and figures
* ----------------------------------------------------------------------------
.save v(rst_n) v(cal_done) v(cmp_en_i) v(cmp_en_q)
+ v(di0) v(di1) v(di2) v(di3) v(di4) v(di5) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5)

.control
set num_threads=1
tran 0.1n 700n
let half = supply / 2

meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done    when v(cal_done)=$&half rise=1
meas tran t_end_i   when v(cmp_en_i)=$&half fall=1
meas tran t_end_q   when v(cmp_en_q)=$&half fall=1
meas tran ri0 find v(di0) at=100n
meas tran ri1 find v(di1) at=100n
meas tran ri2 find v(di2) at=100n
meas tran ri3 find v(di3) at=100n
meas tran ri4 find v(di4) at=100n
meas tran ri5 find v(di5) at=100n
meas tran rq0 find v(dq0) at=100n
meas tran rq1 find v(dq1) at=100n
meas tran rq2 find v(dq2) at=100n
meas tran rq3 find v(dq3) at=100n
meas tran rq4 find v(dq4) at=100n
meas tran rq5 find v(dq5) at=100n
meas tran bi0 find v(di0) at=690n
meas tran bi1 find v(di1) at=690n
meas tran bi2 find v(di2) at=690n
meas tran bi3 find v(di3) at=690n
meas tran bi4 find v(di4) at=690n
meas tran bi5 find v(di5) at=690n
meas tran bq0 find v(dq0) at=690n
meas tran bq1 find v(dq1) at=690n
meas tran bq2 find v(dq2) at=690n
meas tran bq3 find v(dq3) at=690n
meas tran bq4 find v(dq4) at=690n
meas tran bq5 find v(dq5) at=690n

let done_ns      = (t_done - t_release) * 1e9
let last_end     = t_end_i
if t_end_q > last_end
  let last_end = t_end_q
end
let done_after_last_ns = (t_done - last_end) * 1e9
let code_i_reset = (ri0 + 2*ri1 + 4*ri2 + 8*ri3 + 16*ri4 + 32*ri5) / supply
let code_q_reset = (rq0 + 2*rq1 + 4*rq2 + 8*rq3 + 16*rq4 + 32*rq5) / supply
let code_i       = (bi0 + 2*bi1 + 4*bi2 + 8*bi3 + 16*bi4 + 32*bi5) / supply
let code_q       = (bq0 + 2*bq1 + 4*bq2 + 8*bq3 + 16*bq4 + 32*bq5) / supply
let expected_i   = floor(offset_i)
let expected_q   = floor(offset_q)
echo "done_ns = $&done_ns"
echo "done_after_last_ns = $&done_after_last_ns"
echo "code_i_reset = $&code_i_reset"
echo "code_q_reset = $&code_q_reset"
echo "code_i = $&code_i"
echo "code_i_expected = $&expected_i"
echo "code_q = $&code_q"
echo "code_q_expected = $&expected_q"
.endc

.end
