current_design hipsar_sar

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ANALOG LOADS AND DRIVERS
# The scale-64 DAC switch opens with a 4.2/2.1 um inverter, close to an inv_4 input (10.6 fF at slow).
set dac_load 0.011
# ff_level ends in a 2/1 um inverter, between the kit's inv_1 and inv_2; inv_2 is the faster, for hold.
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {decp decn rst_n}]
set_load $dac_load [get_ports {sample up_p[*] up_n[*] data[*] valid}]

# DAC CONTROLS AND SAMPLE
# clk pin to output pin within 0.6 ns, clock tree included, so the delay counts from the ideal edge.
set_output_delay -max [expr {$clk_period - 0.6}] -clock clk [get_ports {sample up_p[*] up_n[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {sample up_p[*] up_n[*]}]

# OUTPUT CODE
# data and valid are read half a period after the edge that sets them.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [get_ports {data[*] valid}]
set_output_delay -min 0.0 -clock clk [get_ports {data[*] valid}]

# DECISIONS
set_input_delay -max 4.45 -clock clk [get_ports {decp decn}]
set_input_delay -min 0.3 -clock clk [get_ports {decp decn}]

# RESET
# rst_n is released between 1.0 and 3.5 ns after a rising edge of clk, as the converter benches do.
set_input_delay -max 3.5 -clock clk [get_ports rst_n]
set_input_delay -min 1.0 -clock clk [get_ports rst_n]
