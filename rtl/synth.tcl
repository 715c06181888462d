yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(RTL_OUT)

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/hipsar_sar.sv
hierarchy -check -top hipsar_sar

# MAP
synth -top hipsar_sar -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -D 5000
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# WRITE
tee -o $out/hipsar_sar_gates.stat stat -liberty $liberty
write_verilog -noattr $out/hipsar_sar_gates.v
write_json $out/hipsar_sar_gates.json
