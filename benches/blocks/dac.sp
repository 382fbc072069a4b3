slamixcal_dac testbench
* ============================================================================
* dac.sp: trim DAC currents and step error over all codes
* ============================================================================
.param vdd=1.2
.include ../../circuits/slamixcal_dac.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

.param dwell=25n
.csparam dwell={dwell}

* ----------------------------------------------------------------------------
* Supply, bias and load nodes
* ----------------------------------------------------------------------------
Vdd    VDD    0  {vdd}
Vss    VSS    0  0
Iref   VDD    vb_dac  9u
XMref  vb_dac vb_dac VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=16

* load nodes held 0.29 V below VDD
Vop    out_p  0  {vdd-0.29}
Von    out_n  0  {vdd-0.29}

* ----------------------------------------------------------------------------
* Code counter, one code per dwell from 0 to 63
* ----------------------------------------------------------------------------
Vclk   clk_a  0  pulse(0 1 {dwell} 0.1n 0.1n {dwell/2} {dwell})
Aclk   [clk_a] [clk] clock_in
Aone   one pullup
Ab0    one clk  NULL NULL b0 b0n toggle
Ab1    one b0n  NULL NULL b1 b1n toggle
Ab2    one b1n  NULL NULL b2 b2n toggle
Ab3    one b2n  NULL NULL b3 b3n toggle
Ab4    one b3n  NULL NULL b4 b4n toggle
Ab5    one b4n  NULL NULL b5 b5n toggle
Adrv   [b0 b1 b2 b3 b4 b5] [d0 d1 d2 d3 d4 d5] logic_out

.model clock_in  adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pullup    d_pullup
.model toggle    d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut   VDD VSS out_p out_n vb_dac d0 d1 d2 d3 d4 d5 slamixcal_dac

.control
set num_threads=1
save i(Vop) i(Von) i(Vdd)

* ------------------------------------------------------------------
* Step through the codes, last 10 ns of each dwell averaged
* ------------------------------------------------------------------
let tstop = 64 * dwell
tran 0.1n $&tstop
linearize i(Vop) i(Von) i(Vdd)
let step = time[1] - time[0]
let ip = vector(64) * 0
let in = vector(64) * 0
let code = 0
while code < 64
  let first = floor(((code + 1) * dwell - 11n) / step + 0.5)
  let last  = floor(((code + 1) * dwell - 1n) / step + 0.5)
  let ip[code] = -mean(i(Vop)[first, last])
  let in[code] = -mean(i(Von)[first, last])
  let code = code + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* currents rounded to 1 nA, as an off side reads a few fA
let ip_ua = floor(1e9 * ip + 0.5) / 1000
let in_ua = floor(1e9 * in + 0.5) / 1000
let unit = (ip[63] - ip[0]) / 63
let unit_ua = 1e6 * unit
let diff = ip - in
let steps = (diff[1, 63] - diff[0, 62]) / (2 * unit)
let dnl = abs(steps - 1)
let dnl_max = vecmax(dnl)
let total_ua = 1e6 * (ip[0] + in[0])
let static = -mean(i(Vdd)[first, last]) - 9u
let static_pa = 1e12 * static

let ip_0  = ip_ua[0]
let ip_1  = ip_ua[1]
let ip_31 = ip_ua[31]
let ip_32 = ip_ua[32]
let ip_62 = ip_ua[62]
let ip_63 = ip_ua[63]
let in_0  = in_ua[0]
let in_1  = in_ua[1]
let in_31 = in_ua[31]
let in_32 = in_ua[32]
let in_62 = in_ua[62]
let in_63 = in_ua[63]
echo "ip_0_ua = $&ip_0"
echo "in_0_ua = $&in_0"
echo "ip_1_ua = $&ip_1"
echo "in_1_ua = $&in_1"
echo "ip_31_ua = $&ip_31"
echo "in_31_ua = $&in_31"
echo "ip_32_ua = $&ip_32"
echo "in_32_ua = $&in_32"
echo "ip_62_ua = $&ip_62"
echo "in_62_ua = $&in_62"
echo "ip_63_ua = $&ip_63"
echo "in_63_ua = $&in_63"
echo "unit_ua = $&unit_ua"
echo "total_ua = $&total_ua"
echo "dnl_max_lsb = $&dnl_max"
echo "vdd_static_pa = $&static_pa"
.endc
.end
