Hipsar converter, 16 codes of a -1 dBFS 8.75 MHz sine at 20 MS/s
.include spice/hipsar_cdac.spice
.include spice/hipsar_core.spice
.include spice/hipsar.spice
.include benches/hipsar_sar_cosim.spice
.include benches/converter_fixture.spice

.param vrefp_value=0.59
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.options method=gear rshunt=1e10

* INPUT
* 8.75 MHz is 7 cycles in 16 conversions. Amplitude 0.891 of the 0.5 V differential peak.
.param amplitude=0.2228
vinp_source vinp_source 0 sin(1.25 {amplitude} 8.75meg 0 0 0)
vinn_source vinn_source 0 sin(1.25 {-amplitude} 8.75meg 0 0 0)
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* LOGIC
* d_cosim delay of the corner, told apart by its vddd (slow 1.08 V, tt 1.2 V, fast 1.32 V)
.param logic_delay={vddd < 1.14 ? 0.445e-9 : vddd > 1.26 ? 0.15e-9 : 0.23e-9}
xlogic clk rst_n decp decn sample up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]
+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]
+ data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 hipsar_sar_cosim

.save v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.tran 20p 822n
.control
* The logic's d_cosim instance makes ngspice cut trtol to 1; 7 gave the same 16 codes in 20% less time.
set xtrtol=7
* The start-up runs at reltol 1e-4, because at the default the first two codes, taken while the
* bias and V_tr settle, read one LSB lower. The rest runs at the default, twice as fast.
option reltol=1e-4
stop when time = 60n
run
option reltol=1e-3
resume
linearize
wrdata codes.txt v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
