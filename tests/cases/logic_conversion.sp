SAR logic conversions with a known decision pattern

* The harness replaces the @NAME@ fields and $ROOT, and puts the corner's models,
* temperature, vddd and the kit cells in front of this deck.
.include @NETLIST@

* SUPPLY AND STIMULI
vsupply vddd 0 {vddd}
vclock clock_source 0 pulse(0 {vddd} @FIRST_EDGE@ 50p 50p 2.45n 5n)
rclock clock_source clk 50
vreset reset_source 0 pwl(@RESET@)
rreset reset_source rst_n 100
vdecp decp_source 0 pwl(@DECP@)
rdecp decp_source decp 100
vdecn decn_source 0 pwl(@DECN@)
rdecn decn_source decn 100

* LOGIC
xlogic clk rst_n decp decn sample
+ up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 @SUBCKT@

* LOADS
* Level shifter and wire on every output
cload_sample sample 0 10f
cload_up_p6 up_p6 0 10f
cload_up_p5 up_p5 0 10f
cload_up_p4 up_p4 0 10f
cload_up_p3 up_p3 0 10f
cload_up_p2 up_p2 0 10f
cload_up_p1 up_p1 0 10f
cload_up_p0 up_p0 0 10f
cload_up_n6 up_n6 0 10f
cload_up_n5 up_n5 0 10f
cload_up_n4 up_n4 0 10f
cload_up_n3 up_n3 0 10f
cload_up_n2 up_n2 0 10f
cload_up_n1 up_n1 0 10f
cload_up_n0 up_n0 0 10f
cload_data7 data7 0 10f
cload_data6 data6 0 10f
cload_data5 data5 0 10f
cload_data4 data4 0 10f
cload_data3 data3 0 10f
cload_data2 data2 0 10f
cload_data1 data1 0 10f
cload_data0 data0 0 10f
cload_valid valid 0 10f

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk clock_source vclock#branch sample up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 data7 data6 data5 data4 data3 data2 data1 data0 valid vsupply#branch
tran 20p @STOP@ 0 100p
wrdata waves.txt clk sample up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 data7 data6 data5 data4 data3 data2 data1 data0 valid
meas tran supply_current avg vsupply#branch from=@POWER_FROM@ to=@POWER_TO@
let power_uw = -1e6 * @VDDD@ * supply_current
echo "power_uw = $&power_uw"
* The clock pins load clk directly, so their charge comes from the clock source
let clock_draw = -v(clock_source) * vclock#branch
meas tran clock_power avg clock_draw from=@POWER_FROM@ to=@POWER_TO@
let clock_power_uw = 1e6 * clock_power
echo "clock_power_uw = $&clock_power_uw"
.endc
.end
