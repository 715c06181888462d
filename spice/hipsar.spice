* Hipsar converter: sampling switches, capacitor DAC and comparator core
.subckt hipsar vinp vinn clk trim[4] trim[3] trim[2] trim[1] trim[0] ibias sample
+ up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]
+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]
+ decp decn vrefp vrefn vdda vddd vss

* SAMPLING
xsample_p vinp topp sample vdda vddd vss hipsar_sample_switch
xsample_n vinn topn sample vdda vddd vss hipsar_sample_switch

* DAC
* decp high raises the N side, so the P array takes the up_p controls.
xdac_p topp up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0] vrefp vrefn vdda vddd vss hipsar_cdac
xdac_n topn up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0] vrefp vrefn vdda vddd vss hipsar_cdac

* COMPARATOR CORE
* The core is parked while sample is high.
xcore topp topn clk sample trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn vdda vddd vdda vddd vss
+ hipsar_core
.ends hipsar
