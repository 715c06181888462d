Sampling switch on resistance and settling of one side's array
.include spice/hipsar_cdac.spice
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source vrefp_source 0 0.6
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn 10

* ON RESISTANCE
vsweep sweep 0 1.0
vprobe probe sweep 10m
xprobe_buffer probe_sample vddd vddd 0 sg13g2_buf_1
xprobe sweep probe probe_sample vdda vddd 0 hipsar_sample_switch

* SAMPLING
* Case one: the top holds 1.5 V and the input has stepped to 1.0 V when sampling starts.
* Case two: every group is raised while holding, then falls as sampling starts, while the
* input has stepped to 1.5 V, so the bottom plates move during the sampling window.
vin in_source 0 pwl(0 1.5 12n 1.5 12.05n 1.0 40n 1.0 40.05n 1.5)
rin in_source in 100
vsample sample_source 0 pwl(0 {vddd} 10n {vddd} 10.05n 0 20n 0 20.05n {vddd} 35n {vddd} 35.05n 0 45n 0 45.05n {vddd})
rsample sample_source sample_drive 50
xsample_buffer sample sample_drive vddd 0 sg13g2_buf_1
xsample in top sample vdda vddd 0 hipsar_sample_switch
ccomparator top 0 5f

vup up_source 0 pwl(0 0 37n 0 37.05n {vddd} 45n {vddd} 45.05n 0)
rup up_source up_drive 50
xb6 up6 up_drive vddd 0 sg13g2_buf_1
xb5 up5 up_drive vddd 0 sg13g2_buf_1
xb4 up4 up_drive vddd 0 sg13g2_buf_1
xb3 up3 up_drive vddd 0 sg13g2_buf_1
xb2 up2 up_drive vddd 0 sg13g2_buf_1
xb1 up1 up_drive vddd 0 sg13g2_buf_1
xb0 up0 up_drive vddd 0 sg13g2_buf_1
xdac top up6 up5 up4 up3 up2 up1 up0 vrefp vrefn vdda vddd 0 hipsar_cdac

.control
dc vsweep 1.0 1.5 0.01
let resistance = 10m / abs(i(vprobe))
let ron_max_ohm = vecmax(resistance)
echo "ron_max_ohm = $&ron_max_ohm"

reset
save v(top) v(in_source) v(sample_drive) v(vddd)
tran 5p 56n
let half_vddd = v(vddd)[0] / 2
meas tran first_edge when v(sample_drive)=$&half_vddd rise=1
meas tran second_edge when v(sample_drive)=$&half_vddd rise=2
let first_time = first_edge + 9n
let second_time = second_edge + 9n
meas tran first_top find v(top) at=$&first_time
meas tran first_input find v(in_source) at=$&first_time
meas tran second_top find v(top) at=$&second_time
meas tran second_input find v(in_source) at=$&second_time
let first_error = abs(first_top - first_input)
let second_error = abs(second_top - second_input)
let settle_error_lsb = max(first_error, second_error) / 3.90625e-3
echo "settle_error_lsb = $&settle_error_lsb"
.endc
.end
