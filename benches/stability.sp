* stability: loop gain of the common-mode loop
* ============================================================================
* stability.sp: common-mode loop gain and phase margin
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../circuits/slamixcal_core.spice
.include ../circuits/slamixcal_bias.spice
.include ../circuits/slamixcal_dac.spice
.include ../circuits/slamixcal_ifbuf.spice
.include ../circuits/slamixcal_comp.spice

Vdd   VDD 0 {vdd}
Iref  VDD iref 50u

* quiet RF and LO sources
Rrfp  rf_p 0 50
Rrfn  rf_n 0 50
Rlop  lo_p 0 50
Rlon  lo_n 0 50

* LO gate bias, held in one state by altering Vhp and Vhn
Ehp   hp 0 vb_lo 0 1
Ehn   hn 0 vb_lo 0 1
Vhp   vb_lop hp dc 0
Vhn   vb_lon hn dc 0

* loop opened at the bias block's sense input, whose load is a gate
Xcore  VDD 0 rf_p rf_n lo_p lo_n vb_rf vb_lop vb_lon out_p out_n sense_core slamixcal_core
Vinj   sense_bias sense_core dc 0 ac 1
Xbias  VDD 0 iref sense_bias vb_rf vb_lo vb_fol vb_dac slamixcal_bias
Xdac   VDD 0 out_p out_n vb_dac d0 d1 d2 d3 d4 d5 slamixcal_dac
Xifbuf VDD 0 out_p out_n if_p if_n vb_fol slamixcal_ifbuf
Xcomp  VDD 0 if_p if_n clk 0 cmp_q slamixcal_comp
Rifp  if_p 0 1k
Rifn  if_n 0 1k
Cifp  if_p 0 1p
Cifn  if_n 0 1p
Vclk  clk 0 0
Cq    cmp_q 0 5f

* code at mid-scale
Vd5   d5 0 {vdd}
Vd4   d4 0 0
Vd3   d3 0 0
Vd2   d2 0 0
Vd1   d1 0 0
Vd0   d0 0 0

.control
set num_threads=1

* LO off
op
ac dec 40 1k 1g
let loop_db = db(-v(sense_core)/v(sense_bias))
let loop_phase = 180*cph(-v(sense_core)/v(sense_bias))/pi
meas ac ugf_off when loop_db=0 fall=1
meas ac phase_off find loop_phase at=ugf_off
let margin_off = 180 + phase_off
print margin_off
set margin_off = $&margin_off

* LO held, one pair on
alter vhp dc=0.2
alter vhn dc=-0.2
op
ac dec 40 1k 1g
let loop_db = db(-v(sense_core)/v(sense_bias))
let loop_phase = 180*cph(-v(sense_core)/v(sense_bias))/pi
meas ac ugf_held when loop_db=0 fall=1
meas ac phase_held find loop_phase at=ugf_held
let margin_held = 180 + phase_held
print margin_held

let phase_margin_deg = $margin_off
if margin_held < phase_margin_deg
  let phase_margin_deg = margin_held
end
print phase_margin_deg
.endc
.end
