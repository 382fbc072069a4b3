slamixcal_ifbuf testbench
* ============================================================================
* ifbuf.sp: IF follower level, gain, input load and IM3
* ============================================================================
.param vdd=1.2
.include ../../circuits/slamixcal_ifbuf.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vss    VSS    0  0
Iref   VDD    vb_fol  50u
* the bias block's XMfol, two devices at 50 uA; keep the two alike
XMref  vb_fol vb_fol VSS VSS sg13_lv_nmos w=32u l=1u ng=4 m=2

* ----------------------------------------------------------------------------
* Load nodes, 0.29 V below VDD through the 930 Ohm loads
* ----------------------------------------------------------------------------
.param vin={vdd-0.29} tone=30m
Vtp1   src_p  mid_p  dc {vin} ac 0.5     sin({vin} {tone} 45meg)
Vtp2   mid_p  0      dc 0               sin(0 {tone} 50meg)
Vtn1   src_n  mid_n  dc {vin} ac 0.5 180 sin({vin} {tone} 45meg 0 0 180)
Vtn2   mid_n  0      dc 0               sin(0 {tone} 50meg 0 0 180)
Rsp    src_p  in_p   930
Rsn    src_n  in_n   930

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
Xdut   VDD VSS in_p in_n out_p out_n vb_fol slamixcal_ifbuf

* next stage
Rlp    out_p  0      1k
Clp    out_p  0      1p
Rln    out_n  0      1k
Cln    out_n  0      1p

* comparator input low-pass
Rcp    out_p  cmp_p  10k
Ccp    cmp_p  0      0.5p
Rcn    out_n  cmp_n  10k
Ccn    cmp_n  0      0.5p

.control
set num_threads=1
save v(in_p) v(in_n) v(src_p) v(out_p) v(out_n) i(Vdd)
save @n.xdut.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xmsn.nsg13_lv_nmos[vdss]

* ------------------------------------------------------------------
* Level, current and sink margin
* ------------------------------------------------------------------
op
let level  = v(out_p) + (v(out_n) - v(out_p)) * (v(out_n) lt v(out_p))
let margin_p = v(out_p) - 0.06 - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let margin_n = v(out_n) - 0.06 - @n.xdut.xmsn.nsg13_lv_nmos[vdss]
let margin = margin_p + (margin_n - margin_p) * (margin_n lt margin_p)
let vdsat_p = @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let vdsat_n = @n.xdut.xmsn.nsg13_lv_nmos[vdss]
let vdsat  = vdsat_p + (vdsat_n - vdsat_p) * (vdsat_n gt vdsat_p)
let side   = (-i(Vdd) - 50u) / 2
let level_mv  = 1000 * level
let margin_mv = 1000 * margin
let vdsat_mv  = 1000 * vdsat
let side_ma   = 1000 * side
echo "if_level_mv = $&level_mv"
echo "sink_vdsat_mv = $&vdsat_mv"
echo "sink_margin_mv = $&margin_mv"
echo "side_current_ma = $&side_ma"

* ------------------------------------------------------------------
* Gain and input capacitance at 45 MHz
* ------------------------------------------------------------------
ac lin 1 45meg 45meg
let af = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let yin = (v(src_p) - v(in_p)) / 930 / v(in_p)
let cin_ff = 1e15 * imag(yin) / (2 * pi * 45e6)
echo "af = $&af"
echo "cin_ff = $&cin_ff"

* ------------------------------------------------------------------
* Two-tone at 45 and 50 MHz over one 200 ns common period
* ------------------------------------------------------------------
tran 25p 300n 100n 25p
linearize v(out_p) v(out_n)
let count = length(time) - 1
let t  = time[0, count - 1]
let vd = v(out_p)[0, count - 1] - v(out_n)[0, count - 1]
let a40 = 2 * sqrt(mean(vd * cos(2 * pi * 40e6 * t))^2 + mean(vd * sin(2 * pi * 40e6 * t))^2)
let a45 = 2 * sqrt(mean(vd * cos(2 * pi * 45e6 * t))^2 + mean(vd * sin(2 * pi * 45e6 * t))^2)
let a50 = 2 * sqrt(mean(vd * cos(2 * pi * 50e6 * t))^2 + mean(vd * sin(2 * pi * 50e6 * t))^2)
let a55 = 2 * sqrt(mean(vd * cos(2 * pi * 55e6 * t))^2 + mean(vd * sin(2 * pi * 55e6 * t))^2)
let im3 = a40 + (a55 - a40) * (a55 gt a40)
let carrier = a45 + (a50 - a45) * (a50 lt a45)
let im3_dbc = 20 * log10(im3 / carrier)
let swing_low_mv = 1000 * vecmin(v(out_p) + (v(out_n) - v(out_p)) * (v(out_n) lt v(out_p)))
let tone_mv = 1000 * a45
echo "tone_out_mv = $&tone_mv"
echo "im3_dbc = $&im3_dbc"
echo "if_low_mv = $&swing_low_mv"
.endc
.end
