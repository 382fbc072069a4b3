* budget: gain budget terms at 1900 MHz, LO held in one state
* ============================================================================
* budget.sp: operating point and small-signal ratios of the conversion path
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param hold=0.2

.include held_lo.inc

.control
set num_threads=1
save all @n.xcore.xm1.nsg13_lv_nmos[gm] @n.xcore.xm1.nsg13_lv_nmos[gds] @n.xcore.xm1.nsg13_lv_nmos[ids]
+ @n.xcore.xm3.nsg13_lv_nmos[gm] @n.xcore.xm3.nsg13_lv_nmos[gmb] @n.xcore.xm3.nsg13_lv_nmos[gds]
+ @n.xcore.xm3.nsg13_lv_nmos[ids] @n.xcore.xm4.nsg13_lv_nmos[ids] @n.xbias.xmplo.nsg13_lv_pmos[vdss]
op

* LO gate bias: V1's replica and the headroom of the mirror that feeds the quad replica
let v1rep_mv = 1e3 * v(xbias.v1rep)
let lo_mirror_margin_mv = 1e3 * (v(vdd) - v(vb_lo) - abs(@n.xbias.xmplo.nsg13_lv_pmos[vdss]))
echo "v1rep_mv = $&v1rep_mv"
echo "lo_mirror_margin_mv = $&lo_mirror_margin_mv"

* RF pair and the split of its current at V1, the on quad device driven at its source
let gm_rf = @n.xcore.xm1.nsg13_lv_nmos[gm]
let gds_rf = @n.xcore.xm1.nsg13_lv_nmos[gds]
let quad = @n.xcore.xm3.nsg13_lv_nmos[ids] + @n.xcore.xm4.nsg13_lv_nmos[ids]
let g_rd = (@n.xcore.xm1.nsg13_lv_nmos[ids] - quad) / (v(vdd) - v(xcore.v1p))
let g_quad = @n.xcore.xm3.nsg13_lv_nmos[gm] + @n.xcore.xm3.nsg13_lv_nmos[gmb] + @n.xcore.xm3.nsg13_lv_nmos[gds]
let share = g_quad / (g_quad + gds_rf + g_rd)
let v1_mv = 1e3 * v(xcore.v1p)
let gm_rf_ms = 1e3 * gm_rf
let id_rf_ma = 1e3 * @n.xcore.xm1.nsg13_lv_nmos[ids]
let gm_id_rf = gm_rf / @n.xcore.xm1.nsg13_lv_nmos[ids]
let gds_rf_ms = 1e3 * gds_rf
let g_rd_ms = 1e3 * g_rd
let g_quad_ms = 1e3 * g_quad
let quad_ma = 1e3 * quad
echo "v1_held_mv = $&v1_mv"
echo "id_rf_ma = $&id_rf_ma"
echo "gm_rf_ms = $&gm_rf_ms"
echo "gm_id_rf = $&gm_id_rf"
echo "gds_rf_ms = $&gds_rf_ms"
echo "g_rd_ms = $&g_rd_ms"
echo "quad_ma = $&quad_ma"
echo "g_quad_ms = $&g_quad_ms"
echo "quad_share = $&share"

* gate divider at the RF, per volt of open-circuit differential drive
ac lin 1 1900e6 1900e6
let gate = mag(v(xcore.grf_p) - v(xcore.grf_n))
echo "gate_ratio = $&gate"

* load and follower at the IF
ac lin 1 45e6 45e6
let out = mag(v(out_p) - v(out_n))
let load_kohm = 1e-3 * out / (op1.gm_rf * op1.share * mag(v(xcore.grf_p) - v(xcore.grf_n)))
let follower = mag(v(if_p) - v(if_n)) / out
echo "load_kohm = $&load_kohm"
echo "follower_ratio = $&follower"

* product with ideal commutation, 2/pi
let budget = 20 * log10(ac1.gate * op1.gm_rf * op1.share * 2 / pi * 1e3 * load_kohm * follower)
echo "budget_gain_db = $&budget"
.endc
.end
