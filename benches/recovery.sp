Recovery of the comparator core from a 128-LSB overdrive

.include spice/hipsar_core.spice
* rshunt: at -40 C the parked pair's source nodes leave the operating point without a solution
.options method=gear reltol=1e-4 rshunt=1e10

.param lsb='1/256' big='128*lsb' half='lsb/2'
* trip points predicted from the nominal 0.8 mV trim step
.param trimstep=0.8m ca='16*trimstep' cb='-15*trimstep' cc=0

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
ibias 0 ibias 10u

* CLOCK AND PARK
vclk clks 0 pulse(0 {vddd} 20n 50p 50p 2.45n 5n)
rclk clks clka 50
xclk clk clka vlogic 0 sg13g2_buf_1
vpark parks 0 pwl(0 {vddd} 10n {vddd} 10.05n 0)
rpark parks parka 50
xpark park parka vlogic 0 sg13g2_buf_1

* TRIM CODE: 0, then 31 from period 19, then 16 from period 38
vtrimmsb msbs 0 pwl(0 0 115.1n 0 115.15n {vddd})
vtrimlow lows 0 pwl(0 0 115.1n 0 115.15n {vddd} 210.1n {vddd} 210.15n 0)
xtrim4 trim[4] msbs vlogic 0 sg13g2_buf_1
xtrim3 trim[3] lows vlogic 0 sg13g2_buf_1
xtrim2 trim[2] lows vlogic 0 sg13g2_buf_1
xtrim1 trim[1] lows vlogic 0 sg13g2_buf_1
xtrim0 trim[0] lows vlogic 0 sg13g2_buf_1

* INPUT: per code a settling period, a 6-step staircase of 1 mV around the predicted trip point
* (codes 0 and 31), then 128 LSB alternating with half an LSB below and above it
vcm cm 0 1.25
vdiff diff 0 pwl(
+ 0n {big} 20.2n {big} 20.5n {big} 25.2n {big} 25.5n {ca-2.5m} 30.2n {ca-2.5m} 30.5n {ca-1.5m}
+ 35.2n {ca-1.5m} 35.5n {ca-0.5m} 40.2n {ca-0.5m} 40.5n {ca+0.5m} 45.2n {ca+0.5m} 45.5n {ca+1.5m}
+ 50.2n {ca+1.5m} 50.5n {ca+2.5m} 55.2n {ca+2.5m} 55.5n {big} 60.2n {big} 60.5n {ca-half}
+ 65.2n {ca-half} 65.5n {big} 70.2n {big} 70.5n {ca+half} 75.2n {ca+half} 75.5n {big} 80.2n {big}
+ 80.5n {ca-half} 85.2n {ca-half} 85.5n {big} 90.2n {big} 90.5n {ca+half} 95.2n {ca+half}
+ 95.5n {big} 100.2n {big} 100.5n {ca-half} 105.2n {ca-half} 105.5n {big} 110.2n {big}
+ 110.5n {ca+half} 115.2n {ca+half} 115.5n {big} 120.2n {big} 120.5n {cb-2.5m} 125.2n {cb-2.5m}
+ 125.5n {cb-1.5m} 130.2n {cb-1.5m} 130.5n {cb-0.5m} 135.2n {cb-0.5m} 135.5n {cb+0.5m}
+ 140.2n {cb+0.5m} 140.5n {cb+1.5m} 145.2n {cb+1.5m} 145.5n {cb+2.5m} 150.2n {cb+2.5m} 150.5n {big}
+ 155.2n {big} 155.5n {cb-half} 160.2n {cb-half} 160.5n {big} 165.2n {big} 165.5n {cb+half}
+ 170.2n {cb+half} 170.5n {big} 175.2n {big} 175.5n {cb-half} 180.2n {cb-half} 180.5n {big}
+ 185.2n {big} 185.5n {cb+half} 190.2n {cb+half} 190.5n {big} 195.2n {big} 195.5n {cb-half}
+ 200.2n {cb-half} 200.5n {big} 205.2n {big} 205.5n {cb+half} 210.2n {cb+half} 210.5n {big}
+ 215.2n {big} 215.5n {big} 220.2n {big} 220.5n {cc-half} 225.2n {cc-half} 225.5n {big} 230.2n {big}
+ 230.5n {cc+half} 235.2n {cc+half} 235.5n {big} 240.2n {big} 240.5n {cc-half} 245.2n {cc-half}
+ 245.5n {big} 250.2n {big} 250.5n {cc+half} 255.2n {cc+half} 255.5n {big} 260.2n {big}
+ 260.5n {cc-half} 265.2n {cc-half} 265.5n {big} 270.2n {big} 270.5n {cc+half} )
einp sinp cm diff 0 0.5
einn sinn cm diff 0 -0.5
rinp sinp inp 100
rinn sinn inn 100

* CORE AND THE LOGIC'S FLIP-FLOP INPUTS
xcore inp inn clk park trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn vdda vddd 0 hipsar_core
xloadp loadp decp vlogic 0 sg13g2_buf_1
xloadn loadn decn vlogic 0 sg13g2_buf_1

.tran 20p 276n
.save v(clk) v(decp) v(decn) v(diff) v(vdda) v(vddd) i(vdda) i(vddd)
+ v(xcore.outp) v(xcore.outn) v(xcore.xcomp.emit) v(xcore.xwave.vtr) v(xcore.xwave.vreg)

.control
run
let vth = mean(v(vddd)) / 2
let nper = 51
let dec = vector(51) * 0
let tcross = vector(51) * 0 - 1
let tend = vector(51) * 0
let vin = vector(51) * 0

* DECISIONS: sampled just before the edge that ends each period
let n = 0
while n < nper
  let k = n + 2
  meas tran te when v(clk)=$&vth rise=$&k
  let tend[n] = te
  let ts = te - 20p
  let tb = te - 5n
  let tv = te - 100p
  meas tran dp find v(decp) at=$&ts
  meas tran dn find v(decn) at=$&ts
  meas tran vi find v(diff) at=$&tv
  let vin[n] = vi
  if (dp > vth) & (dn < vth)
    let dec[n] = 1
    let tx = -1
    meas tran tx when v(decp)=$&vth rise=1 from=$&tb to=$&te
    let tcross[n] = tx
  end
  if (dn > vth) & (dp < vth)
    let dec[n] = -1
    let tx = -1
    meas tran tx when v(decn)=$&vth rise=1 from=$&tb to=$&te
    let tcross[n] = tx
  end
  let n = n + 1
end

* TRIP POINTS: the single step from a negative to a positive decision
let trips = vector(3) * 0
let found = vector(3) * 0
let seg = 0
while seg < 2
  let first = 1 + 19 * seg
  let k = 5
  while k > 0
    let m = first + k
    if (dec[m] = 1) & (dec[m - 1] = -1)
      let trips[seg] = vin[m] - 0.5m
      let found[seg] = found[seg] + 1
    end
    let k = k - 1
  end
  if found[seg] <> 1
    let found[seg] = 0
  end
  let seg = seg + 1
end
let found[2] = 1

* HALF-LSB DECISIONS AFTER AN OVERDRIVE
let errors = 0
let margin = 1
let seg = 0
while seg < 3
  let first = 7 + 19 * seg
  if seg = 2
    let first = 39
  end
  let j = 1
  while j < 12
    let m = first + j
    let want = 1
    if vin[m] < trips[seg]
      let want = -1
    end
    if (dec[m] <> want) | (found[seg] = 0)
      let errors = errors + 1
    end
    if tcross[m] > 0
      let slack = tend[m] - tcross[m]
      if slack < margin
        let margin = slack
      end
    else
      let margin = 0
    end
    let j = j + 2
  end
  let seg = seg + 1
end

* NPN COLLECTOR-EMITTER VOLTAGE, both collectors on the outputs
let vce_p = v(xcore.outp) - v(xcore.xcomp.emit)
let vce_n = v(xcore.outn) - v(xcore.xcomp.emit)
let vce_max_v = max(vecmax(vce_p), vecmax(vce_n))

* ENERGY: whole core over the 12 periods at code 16
* The core has one pair of supply pins, so the flip-flops and the bias are included.
let ta = tend[38]
let tz = tend[50]
meas tran qa integ i(vdda) from=$&ta to=$&tz
meas tran qd integ i(vddd) from=$&ta to=$&tz
meas tran va avg v(vdda) from=$&ta to=$&tz
meas tran vd avg v(vddd) from=$&ta to=$&tz
let energy_pj = -(qa * va + qd * vd) / 12 * 1e12
let idda_ua = -qa / (tz - ta) * 1e6
let iddd_ua = -qd / (tz - ta) * 1e6

meas tran vtr avg v(xcore.xwave.vtr) from=$&ta to=$&tz
meas tran vreg avg v(xcore.xwave.vreg) from=$&ta to=$&tz
let trim_step_mv = (trips[0] - trips[1]) / 31 * 1e3
let trip0_mv = trips[0] * 1e3
let trip31_mv = trips[1] * 1e3
let setup_margin_ps = margin * 1e12

echo "errors = $&errors"
echo "setup_margin_ps = $&setup_margin_ps"
echo "vce_max_v = $&vce_max_v"
echo "energy_pj = $&energy_pj"
echo "trim_step_mv = $&trim_step_mv"
echo "trip0_mv = $&trip0_mv"
echo "trip31_mv = $&trip31_mv"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "decisions: $&dec"
.endc
.end
