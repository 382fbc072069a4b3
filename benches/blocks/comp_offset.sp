slamixcal_comp offset testbench
* ============================================================================
* comp_offset.sp: comparator input offset from a slow differential ramp
* ============================================================================
.param vdd=1.2
.include ../../circuits/slamixcal_comp.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.option seed=1

* ----------------------------------------------------------------------------
* Supply, clock and enable
* ----------------------------------------------------------------------------
Vdd    VDD    0      {vdd}
Vclk   clk    0      pulse({vdd} 0 24.9n 0.2n 0.2n 24.8n 50n)
Ven    en     0      pwl(0 0 52n 0 52.2n {vdd})

* ----------------------------------------------------------------------------
* IF pins, 300 Ohm each
* ----------------------------------------------------------------------------
* The differential input ramps from -4 mV to +4 mV over 80 decisions
* (0.1 mV each) and back, with one decision at every falling clk edge.
.param vcm=0.3
Vcm    cm     0      {vcm}
Vdp    sp     cm     pwl(0 -2m 100n -2m 4100n 2m 8100n -2m)
Vdn    sn     cm     pwl(0 2m  100n 2m  4100n -2m 8100n 2m)
Rsp    sp     inp    300
Rsn    sn     inn    300

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut   VDD    0      inp    inn    clk    en     q      slamixcal_comp
Cq     q      0      5f

.control
set num_threads=1
save v(q) v(xdut.gp) v(xdut.gn)
tran 20p 8130n 0 0.2n

let vsupply = @Vdd[dc]
let half = 0.5 * vsupply
let gates = v(xdut.gp) - v(xdut.gn)

* ------------------------------------------------------------------
* Gate difference at the first decision of each sign
* ------------------------------------------------------------------
let rising = 10
let falling = 10
let last = -10
let k = 1
while k lt 161
  let tfall = 75n + k * 50n
  let tq = tfall + 5n
  let tg = tfall - 0.1n
  let qk = -10
  let gk = 10
  meas tran qk find v(q) at=$&tq > /dev/null
  meas tran gk find gates at=$&tg > /dev/null
  let now = qk gt half
  if qk lt -5
    let now = -10
  end
  if k lt 81
    if now eq 1
      if last eq 0
        if rising eq 10
          let rising = (gk + previous) / 2
        end
      end
    end
  else
    if now eq 0
      if last eq 1
        if falling eq 10
          let falling = (gk + previous) / 2
        end
      end
    end
  end
  let last = now
  let previous = gk
  let k = k + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let offset_mv = 1e3 * (rising + falling) / 2
let hysteresis_mv = 1e3 * abs(rising - falling)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
