DAC settling, group 64 of one side raised to vrefp
.include spice/hipsar_cdac.spice
.options method=gear reltol=1e-4
.param vref=0.6

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source vrefp_source 0 {vref}
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn 10

* INPUT AND SAMPLING
vin in_source 0 1.25
rin in_source in 100
vsample sample_source 0 pwl(0 {vddd} 10n {vddd} 10.05n 0)
rsample sample_source sample_drive 50
xsample_buffer sample sample_drive vddd 0 sg13g2_buf_1
xsample in top sample vdda vddd 0 hipsar_sample_switch

* comparator input pair, parked
ccomparator top 0 5f

* CONTROLS
vup up_source 0 pwl(0 0 15n 0 15.05n {vddd})
rup up_source up_drive 50
xb6 up6 up_drive vddd 0 sg13g2_buf_1
xb5 up5 0 vddd 0 sg13g2_buf_1
xb4 up4 0 vddd 0 sg13g2_buf_1
xb3 up3 0 vddd 0 sg13g2_buf_1
xb2 up2 0 vddd 0 sg13g2_buf_1
xb1 up1 0 vddd 0 sg13g2_buf_1
xb0 up0 0 vddd 0 sg13g2_buf_1

xdac top up6 up5 up4 up3 up2 up1 up0 vrefp vrefn vdda vddd 0 hipsar_cdac

.tran 2p 40n
.save v(top) v(up_drive) v(xdac.bot6) v(vdda) v(vddd) v(vrefp_source) v(vrefn_source) i(vdda) i(vddd)

* The top plate overshoots while the other groups' bottoms recover, so the time
* constant is taken on the bottom plate of the switched group.
.control
run
let half_vddd = v(vddd)[0] / 2
let half_vref = v(vrefp_source)[0] / 2
meas tran switch_delay trig v(up_drive) val=$&half_vddd rise=1 targ v(xdac.bot6) val=$&half_vref rise=1
meas tran top_before find v(top) at=14.9n
meas tran top_settling find v(top) at=17.3n
meas tran top_final find v(top) at=39.9n
meas tran top_held find v(top) at=24.9n
meas tran vrefp_level find v(vrefp_source) at=39.9n
meas tran vrefn_level find v(vrefn_source) at=39.9n
meas tran supply_charge_a integ i(vdda) from=14.9n to=39.9n
meas tran supply_charge_d integ i(vddd) from=14.9n to=39.9n

let step = top_final - top_before
let error = abs(top_settling - top_final)

meas tran bottom_before find v(xdac.bot6) at=14.9n
meas tran bottom_final find v(xdac.bot6) at=39.9n
let level10 = bottom_final - 0.1 * (bottom_final - bottom_before)
let level1 = bottom_final - 0.01 * (bottom_final - bottom_before)
meas tran t10 when v(xdac.bot6)=$&level10 rise=1
meas tran t1 when v(xdac.bot6)=$&level1 rise=1
let switch_delay_ns = switch_delay * 1e9
let settle_error_lsb = error / 3.90625e-3
let tau_ns = (t1 - t10) / ln(10) * 1e9
let attenuation = step / ((vrefp_level - vrefn_level) * 0.5)
let hold_drift_lsb = abs(top_final - top_held) / 3.90625e-3
let toggle_energy_pj = -(supply_charge_a * v(vdda)[0] + supply_charge_d * v(vddd)[0]) * 1e12
echo "switch_delay_ns = $&switch_delay_ns"
echo "settle_error_lsb = $&settle_error_lsb"
echo "tau_ns = $&tau_ns"
echo "attenuation = $&attenuation"
echo "toggle_energy_pj = $&toggle_energy_pj"
echo "hold_drift_lsb = $&hold_drift_lsb"
.endc
.end
