export DESIGN_NAME = hipsar_sar
export DESIGN_NICKNAME = hipsar_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HIPSAR_ROOT)/rtl/hipsar_sar.sv
export SDC_FILE = $(HIPSAR_ROOT)/flow/constraint.sdc

# CORNERS
# The flow repairs both libraries at once, so that hold at fast is fixed in the same pass as setup at slow.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# PORTS
# Port buffers alone break the clk-to-DAC and decision budgets, so the ports stay bare and the
# constraints carry the analog loads and drivers instead.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Strong buffers keep the tree to 0.2 ns at slow, inside the clk-to-DAC budget.
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
