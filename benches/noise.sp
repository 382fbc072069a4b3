* noise: SSB noise figure estimate at 1900 MHz, LO held in each state
* ============================================================================
* noise.sp: .noise with the LO held, input network at the RF frequency
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param hold=0.2

.include held_lo.inc

.control
set num_threads=1

* every contribution at the IF pins, 45 MHz
noise v(if_p, if_n) Vrf lin 2 45e6 45.001e6 1
write noise_if_plus.raw noise1.all

* the input network's contributions at the RF gates, at 45 MHz and at 1900 MHz
noise v(xcore.grf_p, xcore.grf_n) Vrf lin 2 45e6 45.001e6 1
write noise_gate_if.raw noise3.all
noise v(xcore.grf_p, xcore.grf_n) Vrf lin 2 1900e6 1900.001e6 1
write noise_gate_rf.raw noise5.all

* the other pair on
alterparam hold=-0.2
reset
noise v(if_p, if_n) Vrf lin 2 45e6 45.001e6 1
write noise_if_minus.raw noise7.all
.endc
.end
