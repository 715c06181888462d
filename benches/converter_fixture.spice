* Hipsar converter fixture: supplies, references, bias, clock, reset and trim pins.
* A deck adds the input sources and one SAR logic instance.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCES
* vrefp sets a 1 V differential full scale with the top-plate attenuation at typical.
vrefp_source vrefp_source 0 {vrefp_value}
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn 10

* BIAS
ibias vdda ibias 10u

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vddd} 4.975n 50p 50p 2.45n 5n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 12.5n 0 12.55n {vddd})
rrst rst_source rst_n 50

* TRIM PINS
vtrim4 trim4_source 0 {trim4 * vddd}
vtrim3 trim3_source 0 {trim3 * vddd}
vtrim2 trim2_source 0 {trim2 * vddd}
vtrim1 trim1_source 0 {trim1 * vddd}
vtrim0 trim0_source 0 {trim0 * vddd}
rtrim4 trim4_source trim[4] 1k
rtrim3 trim3_source trim[3] 1k
rtrim2 trim2_source trim[2] 1k
rtrim1 trim1_source trim[1] 1k
rtrim0 trim0_source trim[0] 1k

* MACRO
xhipsar vinp vinn clk trim[4] trim[3] trim[2] trim[1] trim[0] ibias sample
+ up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]
+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]
+ decp decn vrefp vrefn vdda vddd 0 hipsar
