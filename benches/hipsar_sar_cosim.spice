.subckt hipsar_sar_cosim clk rst_n decp decn sample
+ up_p[6] up_p[5] up_p[4] up_p[3] up_p[2] up_p[1] up_p[0]
+ up_n[6] up_n[5] up_n[4] up_n[3] up_n[2] up_n[1] up_n[0]
+ data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0] valid vddd vss

* INPUT BUFFERS
xin_rst_n rst_n_buffered rst_n vddd vss sg13g2_buf_1
xin_decp decp_buffered decp vddd vss sg13g2_buf_1
xin_decn decn_buffered decn vddd vss sg13g2_buf_1

* BRIDGES AND LOGIC
* Each bridge and the logic model carry their delay explicitly, because the
* XSPICE default of 1 ns would take a fifth of the clock period. The deck sets
* logic_delay for its corner, so that clk to a buffered output takes the SAR
* logic timing budget of that corner (tt 0.35 ns, slow 0.6 ns, fast 0.25 ns).
ainputs [%vd(clk vss) %vd(rst_n_buffered vss) %vd(decp_buffered vss) %vd(decn_buffered vss)]
+ [clk_d rst_n_d decp_d decn_d] hipsar_sar_threshold
.model hipsar_sar_threshold adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

alogic [clk_d rst_n_d decp_d decn_d]
+ [sample_d up_p6_d up_p5_d up_p4_d up_p3_d up_p2_d up_p1_d up_p0_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] hipsar_sar_logic
.model hipsar_sar_logic d_cosim simulation="$ROOT/build/cosim/hipsar_sar_cosim.so" delay={logic_delay}

aoutputs [sample_d up_p6_d up_p5_d up_p4_d up_p3_d up_p2_d up_p1_d up_p0_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [sample_logic up_p6_logic up_p5_logic up_p4_logic up_p3_logic up_p2_logic up_p1_logic up_p0_logic up_n6_logic up_n5_logic up_n4_logic up_n3_logic up_n2_logic up_n1_logic up_n0_logic data7_logic data6_logic data5_logic data4_logic data3_logic data2_logic data1_logic data0_logic valid_logic] hipsar_sar_level
.model hipsar_sar_level dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* OUTPUT BUFFERS
xout_sample sample sample_logic vddd vss sg13g2_buf_2
xout_up_p6 up_p[6] up_p6_logic vddd vss sg13g2_buf_2
xout_up_p5 up_p[5] up_p5_logic vddd vss sg13g2_buf_2
xout_up_p4 up_p[4] up_p4_logic vddd vss sg13g2_buf_2
xout_up_p3 up_p[3] up_p3_logic vddd vss sg13g2_buf_2
xout_up_p2 up_p[2] up_p2_logic vddd vss sg13g2_buf_2
xout_up_p1 up_p[1] up_p1_logic vddd vss sg13g2_buf_2
xout_up_p0 up_p[0] up_p0_logic vddd vss sg13g2_buf_2
xout_up_n6 up_n[6] up_n6_logic vddd vss sg13g2_buf_2
xout_up_n5 up_n[5] up_n5_logic vddd vss sg13g2_buf_2
xout_up_n4 up_n[4] up_n4_logic vddd vss sg13g2_buf_2
xout_up_n3 up_n[3] up_n3_logic vddd vss sg13g2_buf_2
xout_up_n2 up_n[2] up_n2_logic vddd vss sg13g2_buf_2
xout_up_n1 up_n[1] up_n1_logic vddd vss sg13g2_buf_2
xout_up_n0 up_n[0] up_n0_logic vddd vss sg13g2_buf_2
xout_data7 data[7] data7_logic vddd vss sg13g2_buf_1
xout_data6 data[6] data6_logic vddd vss sg13g2_buf_1
xout_data5 data[5] data5_logic vddd vss sg13g2_buf_1
xout_data4 data[4] data4_logic vddd vss sg13g2_buf_1
xout_data3 data[3] data3_logic vddd vss sg13g2_buf_1
xout_data2 data[2] data2_logic vddd vss sg13g2_buf_1
xout_data1 data[1] data1_logic vddd vss sg13g2_buf_1
xout_data0 data[0] data0_logic vddd vss sg13g2_buf_1
xout_valid valid valid_logic vddd vss sg13g2_buf_1
.ends hipsar_sar_cosim
