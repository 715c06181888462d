XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cells test converter trim-steps crossings unresolved-window clean

all: setup cells cosim gates layout

# SET-UP
# The simulators come with the PDK tool set; only Python packages are installed here.
setup: build/.setup

build/.setup: requirements.txt
	@for tool in ngspice xschem verilator yosys signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build $(HOME)/.xschem
	touch $@

# CELLS
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1)

# LOGIC
include rtl/rtl.mk

include layout/layout.mk

# CHECKS
# The unit tests run beside the sign-off, because the gate-level logic tests take minutes.
# Eight ngspice runs at once took 1.2 to 1.4 times the CPU time of one alone, so the sign-off
# runs at most six benches at once.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)
test: all layout
	@mkdir -p build
	@python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	cat signoff/pending; \
	status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	wait $$tests || status=1; \
	echo "== pytest"; cat build/pytest.log; exit $$status

# signoff prints the bench's figures only when ngspice has finished.
converter:
	@echo "== netlists, cosimulation library and gate netlist"
	@$(MAKE) --no-print-directory all
	@echo "== converter_sine at tt: 16 conversions of the whole converter in ngspice, about 15 minutes on one core"
	signoff sim signoff/hipsar.toml converter_sine --corner tt

# RECORDED SWEEPS
# Too long for CI; their results stand in doc/design_notes.rst and doc/crossings.rst.
JOBS ?= 2
trim-steps: all
	signoff sim -j $(JOBS) benches/sweeps.toml trim_steps --corner tt --samples 20 --out build/sweeps/trim_steps

CROSSINGS := slow_cold_high fast_hot_low
crossings: all
	@for corner in $(CROSSINGS); do for bench in sample_settle dac_settle recovery trim_steps; do \
		echo "== $$bench at $$corner"; \
		signoff sim -j $(JOBS) benches/sweeps.toml $$bench --corner $$corner --out build/sweeps/$$bench-$$corner || echo "== $$bench at $$corner failed"; \
	done; done

# Staircase of 1/256 LSB across the 71/72 b3 trip at fast, which places the unresolved bench's
# inputs in the window where the core leaves that decision unresolved at its capture edge
WINDOW_STAIRCASE ?= -53.53125 0.00390625 17
unresolved-window: all
	HIPSAR_STAIRCASE="$(WINDOW_STAIRCASE)" signoff sim signoff/hipsar.toml unresolved --corner fast --out build/sweeps/unresolved_window

clean:
	rm -rf build
