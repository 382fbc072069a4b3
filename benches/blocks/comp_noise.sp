slamixcal_comp noise testbench
* ============================================================================
* comp_noise.sp: sampled noise at the comparator's input pair
* ============================================================================
.param vdd=1.2
.include ../../circuits/slamixcal_comp.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* ----------------------------------------------------------------------------
* Evaluating, inputs balanced at the IF level behind 300 Ohm
* ----------------------------------------------------------------------------
Vdd    VDD    0      {vdd}
Vclk   clk    0      0
Ven    en     0      {vdd}
Vcm    cm     0      0.45
Vin    sp     cm     dc 0 ac 1
Rsp    sp     inp    300
Rsn    cm     inn    300

Xdut   VDD    0      inp    inn    clk    en     q      slamixcal_comp
Cq     q      0      5f

* KLU breaks .noise, so the default solver stays.
.control
set num_threads=1
op
let balance_mv = 1e3 * (v(xdut.outp) - v(xdut.outn))
echo "balance_mv = $&balance_mv"
noise v(xdut.gp, xdut.gn) Vin dec 20 1k 20G
setplot noise2
let gates_noise_mv = 1e3 * onoise_total
echo "gates_noise_mv = $&gates_noise_mv"
.endc
.end
