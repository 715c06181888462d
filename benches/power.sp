Hipsar converter power with the SAR logic as kit cells
.include spice/hipsar_cdac.spice
.include spice/hipsar_core.spice
.include spice/hipsar.spice
.include build/rtl/hipsar_sar_gates.spice
.include benches/converter_fixture.spice

.param vrefp_value=0.59
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.options method=gear rshunt=1e10

* INPUT
.param amplitude=0.2228
vinp_source vinp_source 0 sin(1.25 {amplitude} 8.75meg 0 0 0)
vinn_source vinn_source 0 sin(1.25 {-amplitude} 8.75meg 0 0 0)
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* LOGIC
xlogic clk rst_n decp decn sample up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]
+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]
+ data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 hipsar_sar_gates

* Three whole conversions after the first, on every supply and reference
.save i(vdda) i(vddd) i(vrefp_source) i(vrefn_source) v(vdda) v(vddd) v(vrefp_source) v(vrefn_source)
.tran 20p 215n
.control
* as in the sine deck: trtol 7, not the 1 that d_cosim sets
set xtrtol=7
run
meas tran current_vdda avg i(vdda) from=65n to=215n
meas tran current_vddd avg i(vddd) from=65n to=215n
meas tran current_vrefp avg i(vrefp_source) from=65n to=215n
meas tran current_vrefn avg i(vrefn_source) from=65n to=215n
let analog_uw = -current_vdda * v(vdda)[0] * 1e6
let logic_uw = -current_vddd * v(vddd)[0] * 1e6
let reference_uw = -(current_vrefp * v(vrefp_source)[0] + current_vrefn * v(vrefn_source)[0]) * 1e6
let total_mw = (analog_uw + logic_uw + reference_uw) * 1e-3
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "reference_uw = $&reference_uw"
echo "total_mw = $&total_mw"
.endc
.end
