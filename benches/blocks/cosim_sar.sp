slamixcal_sar co-simulation smoke test
* ============================================================================
* cosim_sar.sp: SAR loop in d_cosim against a model comparator
* ============================================================================
.param vdd=1.2
.include ../sar_cosim.inc

* ----------------------------------------------------------------------------
* Offset and DAC step
* ----------------------------------------------------------------------------
.param offset_steps = 37.4
.param step         = 0.9m
.csparam offset_steps = {offset_steps}
.csparam supply = {vdd}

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
Xsar   VDD VSS clk rst_n cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done slamixcal_sar

* ----------------------------------------------------------------------------
* Analog path model
* ----------------------------------------------------------------------------

* filtered if_p - if_n, bit k set pulling if_p down by 2^k steps
Bdiff  diff   0      V = {step} * ({offset_steps} - (v(d0) + 2*v(d1) + 4*v(d2)
+                        + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd})

* comparator decides on the falling clk edge and holds q until the next one
aclk   [%vd(clk VSS)] [clk_d] clk_in
.model clk_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclkb  clk_d clkb_d clk_inv
.model clk_inv d_inverter rise_delay=10p fall_delay=10p
aabove [%vd(diff 0)] [above_d] sign
.model sign adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
alatch above_d clkb_d NULL NULL q_d NULL latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
+ rise_delay=10p fall_delay=10p ic=0
aq     [q_d] [cmp] q_out
.model q_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

* ----------------------------------------------------------------------------
* Simulation and figures
* ----------------------------------------------------------------------------
.save v(rst_n) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.control
set num_threads=1
tran 0.1n 700n
let half = supply / 2

meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done    when v(cal_done)=$&half rise=1
meas tran r0 find v(d0) at=100n
meas tran r1 find v(d1) at=100n
meas tran r2 find v(d2) at=100n
meas tran r3 find v(d3) at=100n
meas tran r4 find v(d4) at=100n
meas tran r5 find v(d5) at=100n
meas tran b0 find v(d0) at=690n
meas tran b1 find v(d1) at=690n
meas tran b2 find v(d2) at=690n
meas tran b3 find v(d3) at=690n
meas tran b4 find v(d4) at=690n
meas tran b5 find v(d5) at=690n

let done_ns    = (t_done - t_release) * 1e9
let code_reset = (r0 + 2*r1 + 4*r2 + 8*r3 + 16*r4 + 32*r5) / supply
let code       = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5) / supply
let expected   = floor(offset_steps)
if expected < 0
  let expected = 0
end
if expected > 63
  let expected = 63
end
echo "done_ns = $&done_ns"
echo "code_reset = $&code_reset"
echo "code = $&code"
echo "code_expected = $&expected"
.endc

.end
