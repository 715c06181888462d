RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

COSIM_DIR := $(RTL_ROOT)/build/cosim
GATES_DIR := $(RTL_ROOT)/build/rtl
COSIM_LIB := $(COSIM_DIR)/hipsar_sar_cosim.so
GATES_SPICE := $(GATES_DIR)/hipsar_sar_gates.spice
GATES_MODELS := $(GATES_DIR)/sg13g2_stdcell_functional.v

RTL_SOURCES := $(RTL_ROOT)/rtl/hipsar_sar.sv
COSIM_SOURCES := $(RTL_ROOT)/benches/hipsar_sar_cosim.sv $(RTL_SOURCES)

.PHONY: cosim gates

cosim: $(COSIM_LIB)

gates: $(GATES_SPICE) $(GATES_MODELS)

# COSIMULATION LIBRARY
# vlnggen names its library after a .v source only and leaves ".so" for a
# SystemVerilog one, and it exits with 0 when Verilator fails, so the library
# is renamed and its presence checked here.
$(COSIM_LIB): $(COSIM_SOURCES) $(RTL_ROOT)/rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module hipsar_sar_cosim \
		$(COSIM_SOURCES) > vlnggen.log 2>&1
	cd $(COSIM_DIR) && test -f .so || { tail -20 vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# GATE NETLIST
$(GATES_DIR)/hipsar_sar_gates.json: $(RTL_SOURCES) $(RTL_ROOT)/rtl/synth.tcl
	mkdir -p $(GATES_DIR)
	cd $(RTL_ROOT) && RTL_OUT=$(GATES_DIR) yosys -q -l $(GATES_DIR)/synth.log -c rtl/synth.tcl

$(GATES_SPICE): $(GATES_DIR)/hipsar_sar_gates.json $(RTL_ROOT)/rtl/gates_to_spice.py
	python3 $(RTL_ROOT)/rtl/gates_to_spice.py $< $(RTL_KIT)/spice/sg13g2_stdcell.spice $@

# FUNCTIONAL CELL MODELS
# Icarus rejects the kit's ifnone path delays, which are all zero, so a copy
# without them serves the gate-netlist checks.
$(GATES_MODELS): $(RTL_KIT)/verilog/sg13g2_stdcell.v $(RTL_ROOT)/rtl/rtl.mk
	mkdir -p $(GATES_DIR)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $< > $@
	! grep -q ifnone $@
