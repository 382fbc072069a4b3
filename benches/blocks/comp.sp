slamixcal_comp testbench
* ============================================================================
* comp.sp: comparator decisions, filter settling, ripple and supply current
* ============================================================================
.param vdd=1.2
.include ../../circuits/slamixcal_comp.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, clock and enable
* ----------------------------------------------------------------------------
Vdd    VDD    0      {vdd}
Vclk   clk    0      pulse({vdd} 0 24.9n 0.2n 0.2n 24.8n 50n)
* en rises one period ahead of the first decision, as the logic raises it,
* and falls 2 ns into the evaluation after the last decision, with q high.
Ven    en     0      pwl(0 0 152n 0 152.2n {vdd} 1027n {vdd} 1027.2n 0)

* ----------------------------------------------------------------------------
* IF pins, 300 Ohm each
* ----------------------------------------------------------------------------
* A new differential level is applied at every rising clk edge from 200 ns,
* decided at the falling edge 25 ns later (mV):
*   +6 -6 +6 +30 -0.5 -30 +0.5 +0.3 -0.3 +0.3 -0.3 +30 -0.5 +0.3 -0.3 +12
* 5.3 mV a side makes 10 mV differential at the pins behind 300 Ohm.
* The high common mode is 0.73 V, or 0.55 V under the supply where that is lower,
* because at 1.08 V the followers cannot lift the IF pins above about 0.48 V.
.param vcm=0.27 high=0 ripple=5.3m ripple_cm=50m phase=0
.param flo=960meg

Vcm    cm0    0      {high > 0 ? min(0.73, vdd - 0.55) : vcm}
Vcmr   cm     cm0    dc 0 sin(0 {ripple_cm} {flo} 0 0 {phase})

Vdp    sp1    cm     pwl(0 0            199.9n 0       200.1n 3m      249.9n 3m
+                        250.1n -3m     299.9n -3m     300.1n 3m      349.9n 3m
+                        350.1n 15m     399.9n 15m     400.1n -0.25m  449.9n -0.25m
+                        450.1n -15m    499.9n -15m    500.1n 0.25m   549.9n 0.25m
+                        550.1n 0.15m   599.9n 0.15m   600.1n -0.15m  649.9n -0.15m
+                        650.1n 0.15m   699.9n 0.15m   700.1n -0.15m  749.9n -0.15m
+                        750.1n 15m     799.9n 15m     800.1n -0.25m  849.9n -0.25m
+                        850.1n 0.15m   899.9n 0.15m   900.1n -0.15m  949.9n -0.15m
+                        950.1n 6m)
* The negative pin's level is the positive pin's, mirrored about cm.
Edn    sn1    cm     sp1    cm    -1
Vrp    sp     sp1    dc 0 sin(0 {ripple} {flo} 0 0 {phase})
Vrn    sn     sn1    dc 0 sin(0 {-ripple} {flo} 0 0 {phase})
Rsp    sp     inp    300
Rsn    sn     inn    300

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut   VDD    0      inp    inn    clk    en     q      slamixcal_comp
Cq     q      0      5f

.control
set num_threads=1
save v(q) v(inp) v(inn) v(xdut.gp) v(xdut.gn) i(Vdd)

compose levels values 6 (-6) 6 30 (-0.5) (-30) 0.5 0.3 (-0.3) 0.3 (-0.3) 30 (-0.5) 0.3 (-0.3) 12
let levels = 1e-3 * levels
let idle = 0
let active = 0
let ripple_left = 0
let ripple_pin = 1
let residual = 0
let wrong = 0
let count = 0
let slowest = 0
let cleared = 0

* ------------------------------------------------------------------
* Three runs: low and high common mode with ripple at two phases,
* then mid common mode without ripple for the filter residual
* ------------------------------------------------------------------
let run = 0
while run lt 3
  if run = 0
    alterparam vcm=0.27
    alterparam ripple=5.3m
    alterparam ripple_cm=50m
    alterparam phase=0
  end
  if run = 1
    alterparam high=1
    alterparam phase=90
  end
  if run = 2
    alterparam high=0
    alterparam vcm=0.5
    alterparam ripple=0
    alterparam ripple_cm=0
    alterparam phase=0
  end
  reset
  tran 10p 1090n 0 20p

  let vsupply = @Vdd[dc]
  let half = 0.5 * vsupply
  let gates = v(xdut.gp) - v(xdut.gn)

* idle current, en low with clk running
  let ia = 1
  let ib = 1
  let ic = 1
  meas tran ia avg i(Vdd) from=50n to=150n > /dev/null
  meas tran ib avg i(Vdd) from=51n to=74n > /dev/null
  meas tran ic avg i(Vdd) from=76n to=99n > /dev/null
  let worst = max(abs(ia), max(abs(ib), abs(ic)))
  if worst gt idle
    let idle = worst
  end

* ripple at the pair's gates, en low, 96 LO periods
  let rmax = 1
  let rmin = -1
  meas tran rmax max gates from=50n to=150n > /dev/null
  meas tran rmin min gates from=50n to=150n > /dev/null
  let amplitude = (rmax - rmin) / 2
  if amplitude gt ripple_left
    let ripple_left = amplitude
  end
  let pins = v(inp) - v(inn)
  let pmax = 1
  let pmin = 1
  meas tran pmax max pins from=50n to=150n > /dev/null
  meas tran pmin min pins from=50n to=150n > /dev/null
  if run lt 2
    let pin_amplitude = (pmax - pmin) / 2
    if pin_amplitude lt ripple_pin
      let ripple_pin = pin_amplitude
    end
  end

* q with en low, before enable and after en falls
  let qs = 10
  let qe = 10
  meas tran qs max v(q) from=10n to=150n > /dev/null
  meas tran qe max v(q) from=1030n to=1090n > /dev/null
  if qs gt cleared
    let cleared = qs
  end
  if qe gt cleared
    let cleared = qe
  end

* average current, en high
  let iav = 1
  meas tran iav avg i(Vdd) from=250n to=1000n > /dev/null
  if abs(iav) gt active
    let active = abs(iav)
  end

* decisions
  let k = 0
  while k lt 16
    let tfall = 225n + k * 50n
    let level = levels[k]
    let expect = level gt 0
    let t1 = tfall + 3n
    let t2 = tfall + 49.8n
    let qa = -10
    let qb = -10
    meas tran qa find v(q) at=$&t1 > /dev/null
    meas tran qb find v(q) at=$&t2 > /dev/null
    let got1 = qa gt half
    let got2 = qb gt half
    if qa lt -5
      let got1 = 1 - expect
    end
    if qb lt -5
      let got2 = 1 - expect
    end
    if got1 ne expect
      let wrong = wrong + 1
    else
      if got2 ne expect
        let wrong = wrong + 1
      end
    end
    let count = count + 1

*   delay to q where the decision changes it
    if k gt 0
      let before = levels[k - 1] gt 0
      if before ne expect
        let tq = 1
        meas tran tq when v(q)=$&half cross=1 td=$&tfall > /dev/null
        let delay = tq - tfall
        if delay gt slowest
          let slowest = delay
        end
      end
    end

*   filter residual after the two 12 mV steps, without ripple
    if run = 2
      if k gt 0
        if k lt 3
          let tsample = tfall - 0.1n
          let vg = 1
          meas tran vg find gates at=$&tsample > /dev/null
          let miss = abs(vg - level)
          if miss gt residual
            let residual = miss
          end
        end
      end
    end
    let k = k + 1
  end
  echo "run $&run done, wrong decisions so far $&wrong"
  let run = run + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let idle_ua = 1e6 * idle
let active_ua = 1e6 * active
let ripple_mv = 1e3 * ripple_left
let ripple_pin_mv = 1e3 * ripple_pin
let residual_mv = 1e3 * residual
let decide_ns = 1e9 * slowest
let q_disabled_mv = 1e3 * cleared
echo "wrong_decisions = $&wrong"
echo "decisions = $&count"
echo "decide_ns = $&decide_ns"
echo "residual_mv = $&residual_mv"
echo "ripple_pin_mv = $&ripple_pin_mv"
echo "ripple_mv = $&ripple_mv"
echo "q_disabled_mv = $&q_disabled_mv"
echo "idle_ua = $&idle_ua"
echo "active_ua = $&active_ua"
.endc
.end
