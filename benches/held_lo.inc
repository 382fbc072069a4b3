* ============================================================================
* held_lo.inc: whole IP at DC with the LO held in one state
* ============================================================================

.include ../circuits/slamixcal_core.spice
.include ../circuits/slamixcal_bias.spice
.include ../circuits/slamixcal_dac.spice
.include ../circuits/slamixcal_ifbuf.spice
.include ../circuits/slamixcal_comp.spice

Vdd   VDD 0 {vdd}
Iref  VDD iref 50u

* RF source, 100 Ohm differential, driven from one noiseless source
Vrf   rf_in 0 dc 0 ac 1
Erfp  rf_src_p 0 rf_in 0 0.5
Erfn  rf_src_n 0 rf_in 0 -0.5
Rrfp  rf_src_p rf_p 50
Rrfn  rf_src_n rf_n 50
Rlop  lo_p 0 50
Rlon  lo_n 0 50

* LO held: one quad pair on, the other off
Ehp   hp 0 vb_lo 0 1
Ehn   hn 0 vb_lo 0 1
Vhp   vb_lop hp {hold}
Vhn   vb_lon hn {-hold}

Xcore  VDD 0 rf_p rf_n lo_p lo_n vb_rf vb_lop vb_lon out_p out_n out_cm slamixcal_core
Xbias  VDD 0 iref out_cm vb_rf vb_lo vb_fol vb_dac slamixcal_bias
Xdac   VDD 0 out_p out_n vb_dac d0 d1 d2 d3 d4 d5 slamixcal_dac
Xifbuf VDD 0 out_p out_n if_p if_n vb_fol slamixcal_ifbuf
Xcomp  VDD 0 if_p if_n 0 0 cmp_q slamixcal_comp
Rifp  if_p 0 1k
Rifn  if_n 0 1k
Cifp  if_p 0 1p
Cifn  if_n 0 1p
Cq    cmp_q 0 5f

* code at mid-scale
Vd5   d5 0 {vdd}
Vd4   d4 0 0
Vd3   d3 0 0
Vd2   d2 0 0
Vd1   d1 0 0
Vd0   d0 0 0
