Recovery of the comparator core from a 128-LSB overdrive, on a sampled and floating top plate

.include spice/hipsar_core.spice
* rshunt: at -40 C the parked pair's source nodes leave the operating point without a solution
.options method=gear reltol=1e-4 rshunt=1e10

* Seven conversions of ten periods, as in the converter: two parked periods, then eight decisions.
* Conversions 0 and 1 step the same 2 mV staircase at trim code 0, so that the replicas' settling
* from the clock's start is read against the same period one conversion later, and conversion 1
* gives the trip point. Conversion 3 steps a 2 mV staircase at code 31, and conversion 5 a 1 mV
* staircase at code 16 centred on the mean of the two end-code trips. After each staircase a
* conversion alternates half an LSB about the measured trip with 128 LSB, and its first decision
* has the other sign than the last one before park. Park ends 0.3 or 0.6 ns after the edge. The
* clock then stops high, and later low.
.param lsb='1/256' attenuation=0.85

* SUPPLIES AND BIAS
* The comparator, waveform generator and trim DAC have their own supplies, which also give the
* bias current, so that energy_pj counts the comparator energy row's scope.
vcmpa vdda_cmp 0 {vdd}
vcmpd vddd_cmp 0 {vddd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vswitch vswitch 0 {vdd}
vlogic vlogic 0 {vddd}
ibias vdda_cmp ibias 10u

* CLOCK: stopped high from 357 ns to 367 ns, and low after 372.5 ns
vpulse clkp 0 pulse(0 {vddd} 5n 50p 50p 2.45n 5n)
vhigh clkh 0 pwl(0 0 357n 0 357.05n {vddd} 367n {vddd} 367.05n 0)
vrun clkr 0 pwl(0 {vddd} 372.6n {vddd} 372.65n 0)
bclk clks 0 v = min(max(v(clkp), v(clkh)), v(clkr))
rclk clks clka 50
xclk clk clka vlogic 0 sg13g2_buf_1

* PARK: rises 0.3 ns after the edge that starts a conversion
vpark parks 0 pwl(
+ 0 {vddd} 15.3n {vddd} 15.35n 0 55.3n 0 55.35n {vddd} 65.6n {vddd}
+ 65.65n 0 105.3n 0 105.35n {vddd} 115.3n {vddd} 115.35n 0 155.3n 0
+ 155.35n {vddd} 165.3n {vddd} 165.35n 0 205.3n 0 205.35n {vddd} 215.6n {vddd}
+ 215.65n 0 255.3n 0 255.35n {vddd} 265.6n {vddd} 265.65n 0 305.3n 0
+ 305.35n {vddd} 315.3n {vddd} 315.35n 0 )
rpark parks parka 50
xpark park parka vlogic 0 sg13g2_buf_1

* TRIM CODE: 0, then 31 from 156 ns, then 16 from 256 ns, changed while parked
vtrimmsb msbs 0 pwl(0 0 156n 0 156.05n {vddd})
vtrimlow lows 0 pwl(0 0 156n 0 156.05n {vddd} 256n {vddd} 256.05n 0)
xtrim4 trim[4] msbs vlogic 0 sg13g2_buf_1
xtrim3 trim[3] lows vlogic 0 sg13g2_buf_1
xtrim2 trim[2] lows vlogic 0 sg13g2_buf_1
xtrim1 trim[1] lows vlogic 0 sg13g2_buf_1
xtrim0 trim[0] lows vlogic 0 sg13g2_buf_1

* INPUT: a level a period in top-plate volts, changed 0.2 ns after the edge. The first level of
* each conversion is sampled onto the top plates while parked, so the bottom plates move at no
* edge that ends park, as in the converter. The applied offset (vtrip) is added where mask is 1.
vlevel level 0 pwl(
+ 0 3m 20.2n 3m 20.25n 5m 25.2n 5m 25.25n 7m 30.2n 7m
+ 30.25n 9m 35.2n 9m 35.25n 11m 40.2n 11m 40.25n 13m 45.2n 13m
+ 45.25n 15m 50.2n 15m 50.25n 17m 55.2n 17m 55.25n 3m 70.2n 3m
+ 70.25n 5m 75.2n 5m 75.25n 7m 80.2n 7m 80.25n 9m 85.2n 9m
+ 85.25n 11m 90.2n 11m 90.25n 13m 95.2n 13m 95.25n 15m 100.2n 15m
+ 100.25n 17m 105.2n 17m 105.25n -1.95312m 120.2n -1.95312m 120.25n 500m 125.2n 500m
+ 125.25n 1.95312m 130.2n 1.95312m 130.25n 500m 135.2n 500m 135.25n -1.95312m 140.2n -1.95312m
+ 140.25n 500m 145.2n 500m 145.25n 1.95312m 150.2n 1.95312m 150.25n 500m 155.2n 500m
+ 155.25n -17m 170.2n -17m 170.25n -15m 175.2n -15m 175.25n -13m 180.2n -13m
+ 180.25n -11m 185.2n -11m 185.25n -9m 190.2n -9m 190.25n -7m 195.2n -7m
+ 195.25n -5m 200.2n -5m 200.25n -3m 205.2n -3m
+ 205.25n -1.95312m 220.2n -1.95312m 220.25n 500m 225.2n 500m 225.25n 1.95312m 230.2n 1.95312m
+ 230.25n 500m 235.2n 500m 235.25n -1.95312m 240.2n -1.95312m 240.25n 500m 245.2n 500m
+ 245.25n 1.95312m 250.2n 1.95312m 250.25n 500m 255.2n 500m 255.25n -3.5m 270.2n -3.5m
+ 270.25n -2.5m 275.2n -2.5m 275.25n -1.5m 280.2n -1.5m 280.25n -0.5m 285.2n -0.5m
+ 285.25n 0.5m 290.2n 0.5m 290.25n 1.5m 295.2n 1.5m 295.25n 2.5m 300.2n 2.5m
+ 300.25n 3.5m 305.2n 3.5m 305.25n -1.95312m 320.2n -1.95312m 320.25n 500m 325.2n 500m
+ 325.25n 1.95312m 330.2n 1.95312m 330.25n 500m 335.2n 500m 335.25n -1.95312m 340.2n -1.95312m
+ 340.25n 500m 345.2n 500m 345.25n 1.95312m 350.2n 1.95312m 350.25n 500m
vmask mask 0 pwl(
+ 0 0 105.2n 0 105.25n 1 120.2n 1 120.25n 0 125.2n 0
+ 125.25n 1 130.2n 1 130.25n 0 135.2n 0 135.25n 1 140.2n 1
+ 140.25n 0 145.2n 0 145.25n 1 150.2n 1 150.25n 0 205.2n 0
+ 205.25n 1 220.2n 1 220.25n 0 225.2n 0 225.25n 1 230.2n 1
+ 230.25n 0 235.2n 0 235.25n 1 240.2n 1 240.25n 0 245.2n 0
+ 245.25n 1 250.2n 1 250.25n 0 255.2n 0 255.25n 1 320.2n 1
+ 320.25n 0 325.2n 0 325.25n 1 330.2n 1 330.25n 0 335.2n 0
+ 335.25n 1 340.2n 1 340.25n 0 345.2n 0 345.25n 1 350.2n 1
+ 350.25n 0 )
vfirst first 0 pwl(
+ 0 3m 105.2n 3m 105.25n -1.95312m 155.2n -1.95312m 155.25n -17m 205.2n -17m
+ 205.25n -1.95312m 255.2n -1.95312m 255.25n -3.5m 305.2n -3.5m 305.25n -1.95312m )
vmaskf maskf 0 pwl(
+ 0 0 105.2n 0 105.25n 1 155.2n 1 155.25n 0 205.2n 0 205.25n 1 )
vtrip trip 0 dc 0
bdiff diff 0 v = v(level) + v(mask) * v(trip)
bsampled sampled 0 v = v(first) + v(maskf) * v(trip)

* TOP PLATES: sampled while parked from 100 Ohm, floating after. The bottom plates of 0.77 pF
* step the difference from the sampled level, scaled by the converter's top-plate attenuation.
bcmp cmp 0 v = 1.25 + 0.5 * v(sampled)
bcmn cmn 0 v = 1.25 - 0.5 * v(sampled)
rcmp cmp smpp 100
rcmn cmn smpn 100
xsamplep smpp inp park vswitch vlogic 0 hipsar_sample_switch
xsamplen smpn inn park vswitch vlogic 0 hipsar_sample_switch
bbotp botps 0 v = 0.5 / attenuation * (v(diff) - v(sampled))
bbotn botns 0 v = -0.5 / attenuation * (v(diff) - v(sampled))
rbotp botps botp 10
rbotn botns botn 10
ctopp inp botp 0.77p
ctopn inn botn 0.77p

* CORE AND THE LOGIC'S FLIP-FLOP INPUTS
xcore inp inn clk park trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn
+ vdda_cmp vddd_cmp vdda vddd 0 hipsar_core
xloadp loadp decp vlogic 0 sg13g2_buf_1
xloadn loadn decn vlogic 0 sg13g2_buf_1

.tran 20p 385n
.save v(clk) v(decp) v(decn) v(level) v(vdda_cmp) v(vddd_cmp) i(vcmpa) i(vcmpd) i(vdda) i(vddd)
+ v(xcore.outp) v(xcore.outn) v(xcore.xcomp.emit) v(xcore.xwave.vtr) v(xcore.nbias)

.control
* A stop on "time =" can pass without stopping when no time point lands on it, so each stop is
* "time >" and is deleted before the next is set.
stop when time > 107n
run
let vth = mean(v(vddd_cmp)) / 2
let dec = vector(70) * 0
let lev = vector(70) * 0
let tend = vector(70) * 0
let trips = vector(3) * 0
let found = vector(3) * 0
let applied = 0
let center = 0
let stage = 0
let dfirst = 0
let dlast = 20
let sfirst = 10

* DECISIONS of the periods simulated so far, then the trip point of the staircase that ended last
while stage < 5
  let n = dfirst
  while n < dlast
    let k = n + 2
    meas tran te when v(clk)=$&vth rise=$&k
    let tend[n] = te
    let ts = te - 20p
    let tv = te - 100p
    meas tran dp find v(decp) at=$&ts
    meas tran dn find v(decn) at=$&ts
    meas tran lv find v(level) at=$&tv
    let lev[n] = lv
    let dec[n] = 0
    if (dp > vth) & (dn < vth)
      let dec[n] = 1
    end
    if (dn > vth) & (dp < vth)
      let dec[n] = -1
    end
    let n = n + 1
  end
  if stage = 4
    break
  end

* TRIP POINT: exactly one step from a negative to a positive decision. A level that stays
* unresolved at the edge is skipped, as one next to the trip point can be.
  if stage <> 2
    let slot = 0
    if stage = 1
      let slot = 1
    end
    if stage = 3
      let slot = 2
    end
    let offset = 0
    if stage = 3
      let offset = center
    end
    let steps = 0
    let bad = 0
    let previous = 0
    let before = 0
    let n = sfirst
    while n < dlast
      if n - 10 * floor(n / 10) >= 2
        if (previous = -1) & (dec[n] = 1)
          let trips[slot] = (lev[n] + before) / 2 + offset
          let steps = steps + 1
        end
        if (previous = 1) & (dec[n] = -1)
          let bad = 1
        end
        if dec[n] <> 0
          let previous = dec[n]
          let before = lev[n]
        end
      end
      let n = n + 1
    end
    if (steps = 1) & (bad = 0)
      let found[slot] = 1
    end
    let applied = trips[slot]
  else
    let center = (trips[0] + trips[1]) / 2
    let applied = center
  end
  alter vtrip dc = $&applied
  delete all
  if stage = 0
    stop when time > 207n
  end
  if stage = 1
    stop when time > 257n
  end
  if stage = 2
    stop when time > 307n
  end
  resume
  let stage = stage + 1
  let dfirst = dlast
  if stage = 1
    let dlast = 40
    let sfirst = 30
  end
  if stage = 2
    let dlast = 50
  end
  if stage = 3
    let dlast = 60
    let sfirst = 50
  end
  if stage = 4
    let dlast = 70
  end
end

* HALF-LSB DECISIONS AFTER AN OVERDRIVE, the first after park included
* The winning output's last crossing sets the margin, and the losing one must stay below vth.
let errors = 0
let margin = 1
let seg = 0
while seg < 3
  let conversion = 2
  if seg = 1
    let conversion = 4
  end
  if seg = 2
    let conversion = 6
  end
  let j = 2
  while j < 10
    let m = 10 * conversion + j
    let want = 1
    if lev[m] < 0
      let want = -1
    end
    if (dec[m] <> want) | (found[seg] = 0)
      let errors = errors + 1
    end
    let te = tend[m]
    let tb = te - 5n
    let tx = -1
    if dec[m] = 1
      meas tran tx when v(decp)=$&vth rise=last from=$&tb to=$&te
      meas tran loser max v(decn) from=$&tx to=$&te
    end
    if dec[m] = -1
      meas tran tx when v(decn)=$&vth rise=last from=$&tb to=$&te
      meas tran loser max v(decp) from=$&tx to=$&te
    end
    let slack = 0
    if (dec[m] <> 0) & (tx > 0)
      if loser < vth
        let slack = te - tx
      end
    end
    if slack < margin
      let margin = slack
    end
    let j = j + 2
  end
  let seg = seg + 1
end

* DECP HOLD: earliest fall of decp after an edge where it was high. A decp that stays high
* into the next decision of the same sign holds for the whole period.
let hold = 5n
let n = 10
while n < 69
  let te = tend[n]
  let tz = tend[n + 1]
  if dec[n] = 1
    meas tran low min v(decp) from=$&te to=$&tz
    if low < vth
      meas tran th when v(decp)=$&vth fall=1 from=$&te to=$&tz
      if th - te < hold
        let hold = th - te
      end
    end
  end
  let n = n + 1
end

* REPLICA AND BIAS: each edge of conversion 0 against the same edge of conversion 1, whose input
* and trim code are the same; the step across park is the largest over all conversions
let vtr = vector(70) * 0
let vnb = vector(70) * 0
let edges = vector(70) * 0
let n = 0
while n < 70
  let k = n + 1
  meas tran te0 when v(clk)=$&vth rise=$&k
  let edges[n] = te0
  let tb = te0 - 50p
  meas tran vt find v(xcore.xwave.vtr) at=$&tb
  meas tran vb find v(xcore.nbias) at=$&tb
  let vtr[n] = vt
  let vnb[n] = vb
  let n = n + 1
end
let settle_tr = 0
let settle_nb = 0
let n = 0
while n < 10
  if abs(vtr[n] - vtr[n + 10]) > 0.1m
    let settle_tr = n + 1
  end
  if abs(vnb[n] - vnb[n + 10]) > 0.1m
    let settle_nb = n + 1
  end
  let n = n + 1
end
let step = 0
let k = 1
while k < 7
  let d = abs(vtr[10 * k + 2] - vtr[10 * k])
  if d > step
    let step = d
  end
  let k = k + 1
end

* NPN COLLECTOR-EMITTER VOLTAGE, clock running and stopped
let vce_p = v(xcore.outp) - v(xcore.xcomp.emit)
let vce_n = v(xcore.outn) - v(xcore.xcomp.emit)
let vce_max_v = max(vecmax(vce_p), vecmax(vce_n))

* ENERGY over the last conversion, parked periods included
let ta = tend[59]
let tz = tend[69]
meas tran qca integ i(vcmpa) from=$&ta to=$&tz
meas tran qcd integ i(vcmpd) from=$&ta to=$&tz
meas tran qa integ i(vdda) from=$&ta to=$&tz
meas tran qd integ i(vddd) from=$&ta to=$&tz
let va = mean(v(vdda_cmp))
let vd = mean(v(vddd_cmp))
let energy_pj = -(qca * va + qcd * vd) / 10 * 1e12
let energy_core_pj = energy_pj - (qa * va + qd * vd) / 10 * 1e12

let setup_margin_ps = margin * 1e12
let decp_hold_ps = hold * 1e12
let trim_step_mv = (trips[0] - trips[1]) / 31 * 1e3
let trip0_mv = trips[0] * 1e3
let trip16_mv = trips[2] * 1e3
let trip31_mv = trips[1] * 1e3
let mid_code_error_mv = (trips[2] - (trips[0] + trips[1]) / 2) * 1e3
* A trip that no staircase crossed prints as 0 mV, so the count of those found goes beside it.
let trips_found = found[0] + found[1] + found[2]
let vtr_settle_ns = (edges[settle_tr] - edges[0]) * 1e9
let nbias_settle_ns = (edges[settle_nb] - edges[0]) * 1e9
let vtr_park_step_mv = step * 1e3
echo "errors = $&errors"
echo "setup_margin_ps = $&setup_margin_ps"
echo "vce_max_v = $&vce_max_v"
echo "energy_pj = $&energy_pj"
echo "energy_core_pj = $&energy_core_pj"
echo "trim_step_mv = $&trim_step_mv"
echo "trip0_mv = $&trip0_mv"
echo "trip16_mv = $&trip16_mv"
echo "trip31_mv = $&trip31_mv"
echo "mid_code_error_mv = $&mid_code_error_mv"
echo "trips_found = $&trips_found"
echo "vtr_settle_ns = $&vtr_settle_ns"
echo "nbias_settle_ns = $&nbias_settle_ns"
echo "vtr_park_step_mv = $&vtr_park_step_mv"
echo "decp_hold_ps = $&decp_hold_ps"
echo "decisions: $&dec"
.endc
.end
